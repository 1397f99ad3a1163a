`timescale 1ns / 1ps

module bonsam_trim_reset_tb;
  localparam int COPIES = 8;
  localparam int WATCHED = 300;
  localparam int OUTPUTS = 11;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  always #5 clk = ~clk;

  // start, fast, write and cmp: one set always known, one unknown while rst_n
  // is low (cmp stays unknown until the first calibration starts)
  logic [3:0] held = 4'b0100;
  logic [3:0] loose = 4'bxxxx;

  logic watching = 1'b0;
  int unknowns[COPIES];
  int samples[COPIES];

  // copies 0 to 3 take the known inputs, 4 to 7 the loose ones, at
  // REPEATS of 1, 2, 4 and 8
  for (genvar number = 0; number < COPIES; number++) begin : copies
    logic [3:0] inputs;
    logic [6:0] code;
    logic half;
    logic swap;
    logic busy;
    logic sat;

    assign inputs = number < COPIES / 2 ? held : loose;

    bonsam_trim #(.REPEATS(1 << (number % 4))) trim (
      .clk, .rst_n, .start(inputs[3]), .fast(inputs[2]), .write(inputs[1]), .cmp(inputs[0]),
      .code, .half, .swap, .busy, .sat
    );

    task automatic sample;
      logic [OUTPUTS-1:0] outputs;
      outputs = {code, half, swap, busy, sat};
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
          unknowns[number]++;
      samples[number]++;
    endtask

    always @(negedge clk)
      if (watching)
        sample();

    always @(negedge rst_n)
      #1 sample();
  end

  logic [15:0] random = 16'hace1;
  logic comparing = 1'b0;

  task automatic drive(input bit start, input bit fast, input bit write);
    random = {random[14:0], random[15] ^ random[13] ^ random[12] ^ random[10]};
    comparing |= start;
    held = {start, fast, write, random[0]};
    loose = {start, fast, write, comparing ? random[0] : 1'bx};
  endtask

  task automatic pulse_reset;
    @(posedge clk);
    #2 rst_n = 1'b0;
    loose = 4'bxxxx;
    repeat (4) @(posedge clk);
    #3 rst_n = 1'b1;
    drive(1'b0, 1'b1, 1'b0);
  endtask

  initial begin
    int held_unknowns;
    int loose_unknowns;

    #12 watching = 1'b1;
    pulse_reset();

    // Writes start only after the first calibration, so that the code of a
    // range latch left unreset would show. A second reset falls in the
    // middle of the second calibration.
    for (int cycle = 0; cycle < WATCHED; cycle++) begin
      @(negedge clk);
      drive(cycle == 3 || cycle == 130 || cycle == 200, (cycle / 37) % 2 == 0, cycle >= 120);
      #1 held[1] = 1'b0;
      loose[1] = 1'b0;
      if (cycle == 140)
        pulse_reset();
    end

    held_unknowns = 0;
    loose_unknowns = 0;
    for (int number = 0; number < COPIES; number++) begin
      if (samples[number] < WATCHED)
        $fatal(1, "copy %0d sampled %0d times", number, samples[number]);
      if (number < COPIES / 2)
        held_unknowns += unknowns[number];
      else
        loose_unknowns += unknowns[number];
    end
    $display("inputs name=held unknowns=%0d samples=%0d", held_unknowns, samples[0] + samples[1] + samples[2] + samples[3]);
    $display("inputs name=loose unknowns=%0d samples=%0d", loose_unknowns, samples[4] + samples[5] + samples[6] + samples[7]);
    $display("reset_unknowns = %0d", held_unknowns + loose_unknowns);
    $finish(0);
  end
endmodule
