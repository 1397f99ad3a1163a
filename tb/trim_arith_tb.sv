`timescale 1ns / 1ps

// behavioural line and comparator around one trim logic instance
module trim_line #(parameter int REPEATS = 1) (
  input logic clk,
  input logic rst_n
);
  logic start = 1'b0;
  logic fast = 1'b0;
  logic write = 1'b0;
  logic cmp;
  logic [6:0] code;
  logic half;
  logic swap;
  logic busy;
  logic sat;

  real zero = 0.0;
  real offset = 0.0;
  real drift = 0.0;
  int pair = 0;

  bonsam_trim #(.REPEATS(REPEATS)) dut (.*);

  // line output y = code - zero - half/2 in LSB, comparator offset growing by drift each pair
  always @(posedge half) pair <= pair + 1;

  always @(negedge clk) begin
    real y;
    real v;
    y = real'(code) - zero - (half ? 0.5 : 0.0);
    v = offset + drift * real'(pair);
    cmp <= swap ? (-y > v) : (y > v);
  end

  task automatic calibrate(input real x, input real v, input real dv, input logic range,
                           output int cycles);
    zero = x;
    offset = v;
    drift = dv;
    pair = -1;
    @(negedge clk);
    fast = range;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    cycles = 0;
    while (busy) begin
      cycles++;
      @(negedge clk);
    end
  endtask

  // a write in the range selects the code that idle reads show
  task automatic read_code(input logic range, output int value);
    @(negedge clk);
    fast = range;
    write = 1'b1;
    @(negedge clk);
    write = 1'b0;
    @(negedge clk);
    value = code;
  endtask
endmodule


module trim_arith_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #5 clk = ~clk;

  trim_line #(.REPEATS(1)) one (.clk, .rst_n);
  trim_line #(.REPEATS(4)) four (.clk, .rst_n);

  int failures = 0;
  int reset_unknowns = 0;
  real worst = 0.0;

  // largest code whose decision keeps the trial bit, as a linear scan
  function automatic int search_model(real x, real v, bit second);
    int best = 0;
    for (int c = 0; c < 128; c++) begin
      real y;
      bit above;
      y = second ? (real'(c) - x) : (real'(c) - x - 0.5);
      above = (second ? (-y > v) : (y > v)) ^ second;
      if (!above)
        best = c;
    end
    return best;
  endfunction

  function automatic int code_model(real x, real v, real dv, int repeats);
    int total = 0;
    for (int k = 0; k < repeats; k++)
      total += search_model(x, v + dv * k, 1'b0) + search_model(x, v + dv * k, 1'b1);
    return (total + repeats + repeats / 2) / (2 * repeats);
  endfunction

  function automatic bit sat_model(real x, real v, real dv, int repeats);
    bit saturated = 1'b0;
    int c;
    for (int k = 0; k < repeats; k++) begin
      c = search_model(x, v + dv * k, 1'b0);
      saturated |= (c == 0 || c == 127);
      c = search_model(x, v + dv * k, 1'b1);
      saturated |= (c == 0 || c == 127);
    end
    return saturated;
  endfunction

  task automatic fail(input string check, input int expected, input int got);
    failures++;
    $display("fail check=%s expected=%0d got=%0d", check, expected, got);
  endtask

  task automatic count_unknowns(input logic [10:0] outputs);
    for (int i = 0; i < 11; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        reset_unknowns++;
  endtask

  // one calibration and its read-back, checked against the model
  task automatic run_case(input int repeats, input real x, input real v, input real dv,
                          input logic range, input bit sweep, inout real sweep_worst);
    int cycles;
    int value;
    int expected;
    bit saturated;
    logic saturated_flag;
    real residual;
    if (repeats == 1) begin
      one.calibrate(x, v, dv, range, cycles);
      saturated_flag = one.sat;
      one.read_code(range, value);
    end else begin
      four.calibrate(x, v, dv, range, cycles);
      saturated_flag = four.sat;
      four.read_code(range, value);
    end
    expected = code_model(x, v, dv, repeats);
    saturated = sat_model(x, v, dv, repeats);
    if (cycles != 14 * repeats)
      fail("cycles", 14 * repeats, cycles);
    if (value != expected)
      fail("code", expected, value);
    if (saturated_flag !== saturated)
      fail("sat", saturated, saturated_flag);
    if (sweep) begin
      residual = real'(value) - x;
      if (residual < 0.0)
        residual = -residual;
      if (residual > sweep_worst)
        sweep_worst = residual;
      if (residual > 0.75)
        $display("miss repeats=%0d x=%.2f offset=%.2f code=%0d residual=%.3f",
                 repeats, x, v, value, residual);
    end
  endtask

  task automatic sweep(input int repeats);
    int bases[3] = '{8, 63, 118};
    real offsets[5] = '{0.0, 0.43, -0.43, 5.13, -5.13};
    real sweep_worst = 0.0;
    int cases = 0;
    foreach (bases[b])
      foreach (offsets[o])
        for (int step = 1; step <= 19; step++) begin
          run_case(repeats, bases[b] + step / 20.0, offsets[o], 0.0, step[0], 1'b1, sweep_worst);
          cases++;
        end
    $display("sweep repeats=%0d cases=%0d worst=%.3f", repeats, cases, sweep_worst);
    if (sweep_worst > worst)
      worst = sweep_worst;
  endtask

  initial begin
    static real unused = 0.0;
    int value;
    int fast_code;
    int slow_code;
    int cycles;

    // no output may be unknown during or after reset
    repeat (3) @(negedge clk);
    count_unknowns({one.code, one.half, one.swap, one.busy, one.sat});
    count_unknowns({four.code, four.half, four.swap, four.busy, four.sat});
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    count_unknowns({one.code, one.half, one.swap, one.busy, one.sat});
    count_unknowns({four.code, four.half, four.swap, four.busy, four.sat});
    if (one.code !== 7'd64)
      fail("reset_code", 64, one.code);
    $display("check name=reset unknowns=%0d", reset_unknowns);

    sweep(1);
    sweep(4);

    // offset drifting between pairs, so the four pairs differ
    run_case(4, 40.37, 0.2, 0.3, 1'b1, 1'b0, unused);
    run_case(4, 97.81, -1.6, 0.45, 1'b0, 1'b0, unused);
    run_case(4, 12.55, 2.1, -0.7, 1'b1, 1'b0, unused);
    run_case(1, 70.15, -0.9, 0.0, 1'b0, 1'b0, unused);
    $display("check name=drift failures=%0d", failures);

    // both ends of the range
    run_case(1, 0.2, 0.0, 0.0, 1'b1, 1'b0, unused);
    if (one.sat !== 1'b1)
      fail("sat_low", 1, one.sat);
    run_case(1, 127.6, 0.0, 0.0, 1'b1, 1'b0, unused);
    if (one.sat !== 1'b1)
      fail("sat_high", 1, one.sat);
    run_case(4, 0.3, 0.4, 0.0, 1'b0, 1'b0, unused);
    if (four.sat !== 1'b1)
      fail("sat_low_four", 1, four.sat);

    // sat clears at the edge that starts the next calibration
    one.zero = 50.5;
    @(negedge one.clk);
    one.start = 1'b1;
    @(negedge one.clk);
    one.start = 1'b0;
    if (one.sat !== 1'b0)
      fail("sat_clear", 0, one.sat);
    if (one.code !== 7'd64 || one.half !== 1'b1 || one.swap !== 1'b0)
      fail("first_trial", 64, one.code);
    while (one.busy)
      @(negedge one.clk);
    if (one.sat !== 1'b0)
      fail("sat_mid", 0, one.sat);
    $display("check name=sat failures=%0d", failures);

    // cells written fast keep the fast code after fast drops
    one.calibrate(30.3, 0.2, 0.0, 1'b1, cycles);
    fast_code = code_model(30.3, 0.2, 0.0, 1);
    one.calibrate(90.6, -0.3, 0.0, 1'b0, cycles);
    slow_code = code_model(90.6, -0.3, 0.0, 1);
    @(negedge clk);
    one.fast = 1'b1;
    one.write = 1'b1;
    repeat (2) @(negedge clk);
    one.write = 1'b0;
    @(negedge clk);
    one.fast = 1'b0;
    repeat (3) @(negedge clk);
    if (one.code !== fast_code[6:0])
      fail("read_range_fast", fast_code, one.code);
    one.write = 1'b1;
    @(negedge clk);
    if (one.code !== fast_code[6:0])
      fail("read_range_writing", fast_code, one.code);
    one.write = 1'b0;
    @(negedge clk);
    if (one.code !== slow_code[6:0])
      fail("read_range_slow", slow_code, one.code);
    one.fast = 1'b1;
    repeat (2) @(negedge clk);
    if (one.code !== slow_code[6:0])
      fail("read_range_hold", slow_code, one.code);
    if (one.half !== 1'b0 || one.swap !== 1'b0 || one.busy !== 1'b0)
      fail("idle_outputs", 0, {one.half, one.swap, one.busy});

    // a start while busy is ignored, and the range is the one at start
    @(negedge clk);
    one.zero = 20.4;
    one.fast = 1'b1;
    one.start = 1'b1;
    @(negedge clk);
    one.fast = 1'b0;
    repeat (3) @(negedge clk);
    one.start = 1'b0;
    cycles = 3;
    while (one.busy) begin
      cycles++;
      @(negedge clk);
    end
    if (cycles != 14)
      fail("start_while_busy", 14, cycles);
    one.read_code(1'b1, value);
    if (value != code_model(20.4, 0.0, 0.0, 1))
      fail("range_at_start", code_model(20.4, 0.0, 0.0, 1), value);
    one.read_code(1'b0, value);
    if (value != slow_code)
      fail("other_range_kept", slow_code, value);
    $display("check name=read_range failures=%0d", failures);

    $display("worst_residual_lsb = %.3f", worst);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end
endmodule
