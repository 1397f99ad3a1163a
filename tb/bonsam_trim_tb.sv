`timescale 1ns / 1ps

module bonsam_trim_tb #(parameter int REPEATS = 4);
  localparam int TOP = 127;
  localparam int MIDDLE = 64;
  localparam int DECISIONS = 14 * REPEATS;
  localparam real BOUND = 0.75;
  localparam int PRINTED = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic fast = 1'b1;
  logic write = 1'b0;
  logic cmp = 1'b0;
  logic [6:0] code;
  logic half;
  logic swap;
  logic busy;
  logic sat;

  bonsam_trim #(.REPEATS(REPEATS)) dut (.*);

  always #5 clk = ~clk;

  // line, in LSB of the trim DAC
  real zero_fast = 0.0;
  real zero_slow = 0.0;
  real offset = 0.0;
  real dnl = 0.0;
  real levels[TOP + 1];

  function automatic real thousandths(input int value);
    return value / 1000.0;
  endfunction

  function automatic int carries_below(input int value);
    return int'(value >= 32) + int'(value >= 64) + int'(value >= 96);
  endfunction

  // DAC levels with a step of dnl at each major carry
  task automatic set_dnl(input real step);
    dnl = step;
    for (int value = 0; value <= TOP; value++)
      levels[value] = value + dnl * carries_below(value);
  endtask

  function automatic real line_output(input int value, input real zero, input bit with_half);
    return levels[value] - zero - (with_half ? 0.5 : 0.0);
  endfunction

  // The comparator output is unknown while the latch resets after each
  // rising edge, so a decision taken at the wrong edge shows up as an X.
  always @(posedge clk) begin
    real y;
    #1 cmp = 1'bx;
    #5 y = line_output(code, fast ? zero_fast : zero_slow, half);
    cmp = swap ? (-y > offset) : (y > offset);
  end

  // Reference search: a plain scan up to the last code that keeps its bit,
  // which is the search result while the DAC levels rise with the code. The
  // output is written out as in line_output, which is too slow to call here.
  function automatic int search_result(input real zero, input bit second);
    int result = 0;
    real step;
    step = second ? 0.0 : 0.5;
    for (int value = 1; value <= TOP; value++) begin
      real y;
      y = levels[value] - zero - step;
      if (second ? !(-y > offset) : (y > offset))
        break;
      result = value;
    end
    return result;
  endfunction

  function automatic bit at_end(input int value);
    return value == 0 || value == TOP;
  endfunction

  // bookkeeping
  string group = "start";
  int index = 0;
  int cases = 0;
  int failures = 0;
  int group_cases = 0;
  int group_failures = 0;
  real worst = 0.0;
  bit list_cases = 1'b0;

  task automatic fail(input string check, input string expected, input string got);
    failures++;
    if (failures <= PRINTED)
      $display("fail group=%s case=%0d check=%s expected=%s got=%s", group, index, check, expected, got);
  endtask

  task automatic check(input string name, input int expected, input logic [6:0] got);
    if (got !== expected[6:0])
      fail(name, $sformatf("%0d", expected), $sformatf("%0d", got));
  endtask

  task automatic check_idle(input int expected_code, input bit expected_sat);
    check("busy", 0, busy);
    check("half", 0, half);
    check("swap", 0, swap);
    check("sat", expected_sat, sat);
    check("code", expected_code, code);
  endtask

  task automatic begin_group(input string name);
    group = name;
    index = 0;
    group_cases = cases;
    group_failures = failures;
  endtask

  task automatic end_group;
    $display("group name=%s cases=%0d failures=%0d", group, cases - group_cases, failures - group_failures);
  endtask

  task automatic check_residual(input real zero);
    real residual;
    residual = levels[code] - zero;
    if (residual < 0.0)
      residual = -residual;
    if (residual > worst)
      worst = residual;
    if (!(residual < BOUND + (dnl < 0.0 ? -dnl : dnl)))
      fail("bound", $sformatf("%.3f", BOUND + (dnl < 0.0 ? -dnl : dnl)), $sformatf("%.3f", residual));
  endtask

  // one calibration in a range, every cycle checked; the line writes a cell
  // at each decision, as in the read sequence
  task automatic calibrate(input bit range, input real zero);
    int first;
    int second;
    int expected;
    int search;
    bit saturated;
    logic [3:0] flags;

    first = search_result(zero, 1'b0);
    second = search_result(zero, 1'b1);
    expected = (first + second + 1) / 2;
    saturated = at_end(first) || at_end(second);

    if (range)
      zero_fast = zero;
    else
      zero_slow = zero;
    @(negedge clk);
    fast = range;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    // flags are busy, half, swap and sat
    for (int decision = 0; decision < DECISIONS; decision++) begin
      search = decision / 7;
      flags = {1'b1, search % 2 == 0, search % 2 == 1,
               (search > 0 && at_end(first)) || (search > 1 && at_end(second))};
      if ({busy, half, swap, sat} !== flags)
        fail("flags", $sformatf("%b", flags), $sformatf("%b", {busy, half, swap, sat}));
      if (decision % 7 == 0 && code !== 7'(MIDDLE))
        fail("trial", $sformatf("%0d", MIDDLE), $sformatf("%0d", code));
      write = 1'b1;
      #1 write = 1'b0;
      @(negedge clk);
    end

    check_idle(expected, saturated);
    if (!saturated)
      check_residual(zero);
    cases++;
    if (list_cases)
      $display("case group=%s index=%0d fast=%0d zero=%.3f offset=%.3f dnl=%.3f code=%0d sat=%0d",
               group, index, range, zero, offset, dnl, code, sat);
    index++;
  endtask

  // cells written in a range select its code for the reads that follow
  task automatic write_cell(input bit range);
    @(negedge clk);
    fast = range;
    write = 1'b1;
    #1 write = 1'b0;
    @(negedge clk);
  endtask

  task automatic pulse_reset;
    #2 rst_n = 1'b0;
    #1 check_idle(MIDDLE, 1'b0);
    @(negedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    check_idle(MIDDLE, 1'b0);
  endtask

  // a reset after some decisions of a fast calibration, then a clean one
  task automatic reset_during(input int decisions, input real zero);
    zero_fast = zero;
    @(negedge clk);
    fast = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (decisions) @(negedge clk);
    pulse_reset();
    calibrate(1'b1, zero);
    write_cell(1'b0);
    check("slow_after_reset", MIDDLE, code);
  endtask

  // case values in thousandths of an LSB, so that the listed cases read back exactly
  int fractions[5] = '{50, 250, 500, 700, 950};
  int offsets[7] = '{0, 300, -300, 4700, -4700, 13200, -13200};
  int carries[3] = '{32, 64, 96};
  int steps[2] = '{100, -100};
  int spread_zeros[4] = '{20400, 50650, 80150, 110850};
  int spread[5] = '{300, 2150, 4700, 8600, 12800};
  int outside_zeros[6] = '{-3200, -1600, 200, 127400, 128600, 131000};
  int outside_codes[6] = '{0, 0, -1, 127, 127, 127};

  initial begin
    int fast_code;
    int slow_code;

    list_cases = $test$plusargs("cases");
    set_dnl(0.0);

    begin_group("start");
    #12 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    @(negedge clk);
    check_idle(MIDDLE, 1'b0);
    end_group();

    // zeros across the code range, one offset per code and fraction
    begin_group("codes");
    for (int value = 0; value < TOP; value++)
      foreach (fractions[fraction]) begin
        offset = thousandths(offsets[(value + fraction) % 7]);
        calibrate(value % 2, thousandths(1000 * value + fractions[fraction]));
      end
    end_group();

    // zeros near the major carries, with a DNL step of either sign there
    begin_group("carries");
    foreach (steps[step])
      foreach (carries[carry])
        for (int position = -15; position <= 15; position++)
          for (int choice = 0; choice < 5; choice++) begin
            set_dnl(thousandths(steps[step]));
            offset = thousandths(offsets[choice]);
            calibrate(position[0], thousandths(1000 * carries[carry] + 100 * position));
          end
    set_dnl(0.0);
    end_group();

    // comparator offsets of either sign, up to three sigma
    begin_group("offsets");
    foreach (spread_zeros[zero])
      foreach (spread[size])
        for (int sign = -1; sign <= 1; sign += 2) begin
          offset = thousandths(sign * spread[size]);
          calibrate(size % 2, thousandths(spread_zeros[zero]));
        end
    end_group();

    // zeros beyond either end, and large offsets that push one search there
    begin_group("saturation");
    foreach (outside_zeros[zero])
      for (int range = 0; range < 2; range++) begin
        offset = thousandths(range ? 300 : -300);
        calibrate(range, thousandths(outside_zeros[zero]));
        check("sat_end", 1, sat);
        if (outside_codes[zero] >= 0)
          check("code_end", outside_codes[zero], code);
      end
    offset = thousandths(13200);
    calibrate(1'b1, thousandths(120300));
    offset = thousandths(-13200);
    calibrate(1'b0, thousandths(6500));
    end_group();

    // each range keeps its own code, applied by the range of the last write
    begin_group("ranges");
    offset = thousandths(-1300);
    calibrate(1'b1, thousandths(40370));
    fast_code = code;
    calibrate(1'b0, thousandths(85620));
    slow_code = code;
    write_cell(1'b1);
    check("fast_code", fast_code, code);
    check_residual(zero_fast);
    fast = 1'b0;
    repeat (3) @(negedge clk);
    check("held_after_fast_drops", fast_code, code);
    write_cell(1'b0);
    check("slow_code", slow_code, code);
    check_residual(zero_slow);
    fast = 1'b1;
    repeat (3) @(negedge clk);
    check("held_after_fast_rises", slow_code, code);
    @(negedge clk);
    fast = 1'b0;
    write = 1'b1;
    #2 fast = 1'b1;
    #1 check("held_while_writing", slow_code, code);
    #1 write = 1'b0;
    #1 fast = 1'b0;
    @(negedge clk);
    check("latched_at_write_end", fast_code, code);
    end_group();

    // a range change between calibrations leaves the other code alone
    begin_group("range_change");
    offset = thousandths(2900);
    calibrate(1'b0, thousandths(33810));
    slow_code = code;
    calibrate(1'b1, thousandths(97250));
    fast = 1'b0;
    repeat (4) @(negedge clk);
    calibrate(1'b1, thousandths(91450));
    fast_code = code;
    write_cell(1'b0);
    check("slow_kept", slow_code, code);
    check_residual(zero_slow);
    write_cell(1'b1);
    check("fast_renewed", fast_code, code);
    check_residual(zero_fast);
    end_group();

    // reset while idle with sat set, then in the middle of a calibration
    begin_group("reset");
    offset = thousandths(-700);
    calibrate(1'b1, thousandths(-3200));
    check("sat_before_reset", 1, sat);
    @(negedge clk);
    pulse_reset();
    reset_during(3, thousandths(58430));
    reset_during(DECISIONS - 10, thousandths(71260));
    reset_during(DECISIONS - 4, thousandths(12840));
    reset_during(DECISIONS - 1, thousandths(102390));
    end_group();

    $display("cases = %0d", cases);
    $display("worst_residual_lsb = %.3f", worst);
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
