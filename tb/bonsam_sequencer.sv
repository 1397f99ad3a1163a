`timescale 1ns/1ps

// strobe sequencer of the line testbenches, co-simulated with the trim logic
module bonsam_sequencer #(
  parameter int MODE = 0,
  parameter int REPEATS = 1
) (
  input  logic        cmp,
  output logic [15:0] wr,
  output logic [15:0] smp,
  output logic [15:0] rd,
  output logic        rrst,
  output logic        cclk,
  output logic        fast,
  output logic        mark,
  output logic [6:0]  code,
  output logic        half,
  output logic        swap,
  output logic        busy,
  output logic        sat,
  output logic [27:0] searches
);
  localparam int LINE = 0;
  localparam int PEDESTAL = 1;
  localparam int READBACK = 2;
  localparam int POWER = 3;

  // slot timing in ns
  localparam real WRITE_SLOT = 16.0;
  localparam real TRACK = 15.0;
  localparam real WRITE_LAG = 0.3;
  localparam real RESET = 16.0;
  localparam real STROBE_GAP = 0.5;
  localparam real SETTLE = 60.0;
  localparam real READ_SLOT = 82.0;
  localparam real LONG_READ = 400.0;
  localparam real CALIBRATION = 14 * REPEATS * READ_SLOT + 3.0;

  logic tclk, rst_n, start, write;
  logic [6:0] first_search, second_search;

  bonsam_trim #(.REPEATS(REPEATS)) trim (
    .clk(tclk), .rst_n, .start, .fast, .write, .cmp,
    .code, .half, .swap, .busy, .sat
  );

  initial begin
    wr = '0;
    smp = '0;
    rd = '0;
    rrst = 1'b1;
    cclk = 1'b0;
    mark = 1'b0;
    fast = 1'b1;
    tclk = 1'b0;
    rst_n = 1'b0;
    start = 1'b0;
    write = 1'b0;
    searches = '0;
  end

  // one cell written: smp falls at the sampling instant, wr a little later
  task automatic write_cell(input int index);
    write = 1'b1;
    wr[index] = 1'b1;
    smp[index] = 1'b1;
    #(TRACK);
    smp[index] = 1'b0;
    #(WRITE_LAG);
    wr[index] = 1'b0;
    write = 1'b0;
  endtask

  // one read: reset, strobe, value taken SETTLE after the strobe, where the
  // comparator is clocked; the trim logic takes the decision one edge later
  task automatic read_cell(input int index, input bit measured, input bit decision);
    rrst = 1'b1;
    #(RESET);
    rrst = 1'b0;
    #(STROBE_GAP);
    rd[index] = 1'b1;
    #(SETTLE);
    cclk = 1'b1;
    mark = measured;
    #3.0;
    cclk = 1'b0;
    mark = 1'b0;
    tclk = decision;
    #1.0;
    rd[index] = 1'b0;
    #1.0;
    tclk = 1'b0;
    #(READ_SLOT - RESET - STROBE_GAP - SETTLE - 5.0);
    rrst = 1'b1;
  endtask

  // a read held long enough to show its final value, marked at SETTLE and at the end
  task automatic read_long(input int index);
    rrst = 1'b1;
    #(RESET);
    rrst = 1'b0;
    #(STROBE_GAP);
    rd[index] = 1'b1;
    #(SETTLE);
    mark = 1'b1;
    #3.0;
    mark = 1'b0;
    #(LONG_READ - SETTLE - 3.0);
    mark = 1'b1;
    #3.0;
    mark = 1'b0;
    rd[index] = 1'b0;
    #2.0;
    rrst = 1'b1;
  endtask

  // a trim decision: the cell is written with the zero input while the
  // readout is in reset, so every decision sees a freshly written cell
  task automatic decide(input int index);
    fork
      read_cell(index, 1'b0, 1'b1);
      write_cell(index);
    join
  endtask

  // the search results are rebuilt from the trials and decisions, apart from
  // the logic, and shown on searches: {first, second} fast, then slow
  task automatic calibrate(input bit range);
    int decisions;
    fast = range;
    start = 1'b1;
    #1.0 tclk = 1'b1;
    #1.0 tclk = 1'b0;
    start = 1'b0;
    #1.0;
    decisions = 0;
    while (busy && decisions < 14 * 8) begin
      logic [6:0] trial;
      logic swapped, above;
      trial = code;
      swapped = swap;
      decide(decisions % 16);
      above = cmp ^ swapped;
      if (decisions % 7 == 6) begin
        if (decisions % 14 == 6)
          first_search = trial - above;
        else
          second_search = trial - above;
        if (decisions % 14 == 13) begin
          if (range)
            searches[27:14] = {first_search, second_search};
          else
            searches[13:0] = {first_search, second_search};
        end
      end
      decisions++;
    end
    if (busy || decisions != 14 * REPEATS)
      $fatal(1, "calibration of range %0d took %0d decisions", range, decisions);
  endtask

  task automatic write_cells(input int count);
    for (int index = 0; index < count; index++) begin
      write_cell(index);
      #(WRITE_SLOT - TRACK - WRITE_LAG);
    end
  endtask

  task automatic read_cells(input int count);
    for (int index = 0; index < count; index++)
      read_cell(index, 1'b1, 1'b0);
  endtask

  // phases start at fixed times, so that the deck's input lines up
  task automatic wait_until(input real time_ns);
    if ($realtime > time_ns)
      $fatal(1, "phase late: %0t ns past %0f", $realtime, time_ns);
    #(time_ns - $realtime);
  endtask

  initial begin
    real phase;
    #50 rst_n = 1'b1;
    case (MODE)
      LINE: begin
        wait_until(100.0);
        calibrate(1'b1);
        phase = 150.0 + CALIBRATION;
        wait_until(phase);
        write_cells(16);
        #20 read_cells(16);
      end

      PEDESTAL: begin
        wait_until(100.0);
        write_cells(16);
        #20 read_cells(16);
        phase = 100.0 + 16 * WRITE_SLOT + 20.0 + 16 * READ_SLOT + 20.0;
        wait_until(phase);
        calibrate(1'b1);
        phase += CALIBRATION + 20.0;
        wait_until(phase);
        calibrate(1'b0);
        phase += CALIBRATION + 20.0;
        wait_until(phase);
        fast = 1'b1;
        write_cells(16);
        #20 read_cells(16);
        fast = 1'b0;
        write_cells(16);
        #20 read_cells(16);

        // cells written in the fast range and read after the range dropped
        fast = 1'b1;
        write_cells(4);
        fast = 1'b0;
        #20 read_cells(4);
      end

      READBACK: begin
        wait_until(100.0);
        calibrate(1'b1);
        phase = 150.0 + CALIBRATION;
        wait_until(phase);
        write_cells(3);

        // a long idle in reset ahead of the first read
        #1000.0 read_cell(0, 1'b1, 1'b0);
        read_long(1);
        read_long(0);
        read_cell(2, 1'b1, 1'b0);
      end

      POWER: begin
        wait_until(100.0);
        repeat (3) write_cells(16);
      end

      default: $fatal(1, "unknown mode %0d", MODE);
    endcase
    rrst = 1'b1;
  end
endmodule
