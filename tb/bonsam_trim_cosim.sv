// Co-simulated trim logic of the line testbenches, built by the vlnggen
// script of ngspice. It keeps one input and one output vector, because the
// generated model reorders ports, and no vector is wider than 32 bits.
module bonsam_trim_cosim #(parameter int REPEATS = 1) (
  input  logic [5:0]  controls,
  output logic [24:0] observed
);
  logic clk, rst_n, start, fast, write, cmp;
  logic [6:0] code;
  logic half, swap, busy, sat;
  logic [6:0] first, second;

  assign {clk, rst_n, start, fast, write, cmp} = controls;

  bonsam_trim #(.REPEATS(REPEATS)) trim (
    .clk, .rst_n, .start, .fast, .write, .cmp, .code, .half, .swap, .busy, .sat
  );

  // results of the last search pair, rebuilt from the trials and decisions
  // apart from the logic: a trial with bit 0 set is the last of a search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first <= '0;
      second <= '0;
    end else if (busy && code[0]) begin
      if (swap)
        second <= code - {6'd0, cmp ^ swap};
      else
        first <= code - {6'd0, cmp ^ swap};
    end
  end

  assign observed = {code, half, swap, busy, sat, first, second};
endmodule
