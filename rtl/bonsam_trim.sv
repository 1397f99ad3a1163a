module bonsam_trim #(parameter int REPEATS = 4) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       fast,
  input  logic       write,
  input  logic       cmp,
  output logic [6:0] code,
  output logic       half,
  output logic       swap,
  output logic       busy,
  output logic       sat
);

  localparam int SEARCHES = 2 * REPEATS;
  localparam int COUNT_BITS = (SEARCHES > 2) ? $clog2(SEARCHES) : 1;
  localparam int CENTRE = REPEATS + REPEATS / 2;
  localparam int SUM_BITS = $clog2(SEARCHES * 127 + CENTRE + 1);
  localparam int SHIFT = $clog2(SEARCHES);

  if (REPEATS != 1 && REPEATS != 2 && REPEATS != 4 && REPEATS != 8) begin : check_repeats
    $error("REPEATS must be 1, 2, 4 or 8");
  end

  logic [6:0] trial;
  logic [6:0] mask;
  logic [COUNT_BITS-1:0] search;
  logic [SUM_BITS-1:0] sum;
  logic range_fast;
  logic read_fast;
  logic [6:0] code_fast;
  logic [6:0] code_slow;

  logic decision;
  logic [6:0] result;
  logic [SUM_BITS-1:0] total;
  logic [SUM_BITS-1:0] rounded;

  // a high decision means the output is above zero, so the trial bit is cleared
  assign decision = cmp ^ search[0];
  assign result = decision ? (trial & ~mask) : trial;
  assign total = sum + SUM_BITS'(result);
  // each pair sums half an LSB low, so the sum is centred before the shift
  assign rounded = (total + SUM_BITS'(CENTRE)) >> SHIFT;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      sat <= 1'b0;
      trial <= 7'd64;
      mask <= 7'd64;
      search <= '0;
      sum <= '0;
      range_fast <= 1'b0;
      code_fast <= 7'd64;
      code_slow <= 7'd64;
    end else if (!busy) begin
      if (start) begin
        busy <= 1'b1;
        sat <= 1'b0;
        trial <= 7'd64;
        mask <= 7'd64;
        search <= '0;
        sum <= '0;
        range_fast <= fast;
      end
    end else if (!mask[0]) begin
      trial <= result | (mask >> 1);
      mask <= mask >> 1;
    end else begin
      if (result == 7'd0 || result == 7'd127)
        sat <= 1'b1;
      if (search == COUNT_BITS'(SEARCHES - 1)) begin
        busy <= 1'b0;
        if (range_fast)
          code_fast <= rounded[6:0];
        else
          code_slow <= rounded[6:0];
      end else begin
        sum <= total;
        search <= search + 1'b1;
        trial <= 7'd64;
        mask <= 7'd64;
      end
    end
  end

  // Range of the cells last written, taken as each write strobe ends. The
  // trim clock is idle while cells are written, so write clocks this
  // register itself.
  always_ff @(negedge write or negedge rst_n) begin
    if (!rst_n)
      read_fast <= 1'b0;
    else
      read_fast <= fast;
  end

  assign half = busy & ~search[0];
  assign swap = busy & search[0];
  assign code = busy ? trial : (read_fast ? code_fast : code_slow);

endmodule
