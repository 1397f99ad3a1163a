`timescale 1ns/1ps

// Strobe schedule of the line testbenches, written once as a d_source vector
// file. The schedule does not depend on the comparator, so only the trim
// logic is co-simulated with the transistors.
module bonsam_sequencer #(
  parameter int MODE = 0,
  parameter int REPEATS = 1,
  parameter string FILE = "sequence.vec"
);
  localparam int LINE = 0;
  localparam int PEDESTAL = 1;
  localparam int READBACK = 2;
  localparam int POWER = 3;

  // slot timing in ns
  localparam real WRITE_SLOT = 16.0;
  localparam real TRACK = 15.0;
  localparam real WRITE_LAG = 0.3;
  localparam real RESET = 15.0;
  localparam real STROBE_GAP = 1.0;
  localparam real SETTLE = 60.0;
  localparam real DECIDE = 3.0;
  localparam real READ_SLOT = 80.0;
  localparam real TAIL = READ_SLOT - RESET - STROBE_GAP - SETTLE - DECIDE;
  localparam real LONG_READ = 400.0;
  localparam real RANGE_SETTLE = 20.0;
  localparam real LEAD_IN = 16.0;
  localparam real TRIM_LAG = 14.0;
  localparam real START_LEAD = 10.0;
  // the last trim clock falls TRIM_LAG + 1 ns after the last decision's comparator clock
  localparam real CALIBRATION = RANGE_SETTLE + LEAD_IN + 14 * REPEATS * READ_SLOT
      + RESET + STROBE_GAP + SETTLE + TRIM_LAG + 1.0 - READ_SLOT + 3.0;

  logic [15:0] wr, smp, rd;
  logic rrst, cclk, fast, mark, tclk, rst_n, start, write;
  logic [55:0] state;
  int file;

  assign state = {wr, smp, rd, rrst, cclk, fast, mark, tclk, rst_n, start, write};

  // one line for every instant at which the state changes, 0s or 1s a signal
  task automatic emit(input real at);
    string line;
    line = $sformatf("%.4fn", at);
    for (int bit_index = 55; bit_index >= 0; bit_index--)
      line = {line, state[bit_index] ? " 1s" : " 0s"};
    $fdisplay(file, "%s", line);
  endtask

  initial begin
    wr = '0;
    smp = '0;
    rd = '0;
    rrst = 1'b1;
    cclk = 1'b0;
    fast = 1'b1;
    mark = 1'b0;
    tclk = 1'b0;
    rst_n = 1'b1;
    start = 1'b0;
    write = 1'b0;
    file = $fopen(FILE, "w");
    if (file == 0)
      $fatal(1, "cannot write %s", FILE);
    $fdisplay(file, "* wr[15:0] smp[15:0] rd[15:0] rrst cclk fast mark tclk rst_n start write");
    #0.001 emit(0.0);
    forever begin
      @(state);
      #0.001 emit($realtime - 0.001);
    end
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

  // The logic takes a decision TRIM_LAG after the comparator clock, in the
  // reset of the next read, because the path from cmp to the stored trial
  // needs up to 9 ns at the slow corner of the routed logic.
  task automatic trim_clock();
    fork
      begin
        #(TRIM_LAG);
        tclk = 1'b1;
        #1.0;
        tclk = 1'b0;
      end
    join_none
  endtask

  // one read: reset, strobe, value taken SETTLE after the strobe; a trim
  // decision also clocks the comparator there, while a plain read leaves the
  // comparator idle as in use
  task automatic read_cell(input int index, input bit measured, input bit decision);
    rrst = 1'b1;
    #(RESET);
    rrst = 1'b0;
    #(STROBE_GAP);
    rd[index] = 1'b1;
    #(SETTLE);
    cclk = decision;
    mark = measured;
    if (decision)
      trim_clock();
    #(DECIDE);
    cclk = 1'b0;
    mark = 1'b0;
    #(TAIL / 2);
    rd[index] = 1'b0;
    #(TAIL / 2);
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

  // a trim decision reads one cell and writes the next with the zero input
  // while the readout is in reset
  task automatic decide(input int index);
    fork
      read_cell(index, 1'b0, 1'b1);
      write_cell((index + 1) % 16);
    join
  endtask

  // The logic takes exactly 14 decisions a search pair. Each decision reads
  // the cell written one slot before it, because a cell read right after its
  // own write came out 0.19 mV below a held cell and biased the trim. The
  // first sampling instant after a range change comes RANGE_SETTLE + TRACK
  // later, because the write buffer needs 31 ns to settle its legs.
  task automatic calibrate(input bit range);
    fast = range;
    start = 1'b1;
    #(START_LEAD) tclk = 1'b1;
    #1.0 tclk = 1'b0;
    start = 1'b0;
    #(RANGE_SETTLE - START_LEAD - 1.0);
    write_cell(0);
    #(LEAD_IN - TRACK - WRITE_LAG);
    for (int decision = 0; decision < 14 * REPEATS; decision++)
      decide(decision % 16);
  endtask

  task automatic change_range(input bit range);
    fast = range;
    #(RANGE_SETTLE);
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

  // the reset falls after time zero: a two-state model of the logic starts
  // with every register at zero and acts on the falling edge only
  initial begin
    real phase;
    #10 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    case (MODE)
      LINE: begin
        wait_until(100.0);
        calibrate(1'b1);
        phase = 100.0 + CALIBRATION + 20.0;
        wait_until(phase);
        calibrate(1'b0);
        phase += CALIBRATION + 20.0;
        wait_until(phase);
        change_range(1'b1);
        write_cells(16);
        #20 read_cells(16);
        change_range(1'b0);
        write_cells(16);
        #20 read_cells(16);
      end

      PEDESTAL: begin
        wait_until(100.0);
        calibrate(1'b1);
        phase = 100.0 + CALIBRATION + 20.0;
        wait_until(phase);
        calibrate(1'b0);
        phase += CALIBRATION + 20.0;
        wait_until(phase);
        change_range(1'b1);
        write_cells(16);
        #20 read_cells(16);
        change_range(1'b0);
        write_cells(16);
        #20 read_cells(16);
      end

      READBACK: begin
        wait_until(100.0);
        calibrate(1'b1);
        phase = 150.0 + CALIBRATION;
        wait_until(phase);
        write_cells(3);

        // a long idle in reset ahead of the first read, then the 1 V step,
        // then cell 0 again with no write between
        #1000.0 read_long(0);
        read_long(1);
        read_cell(0, 1'b1, 1'b0);
        read_cell(2, 1'b1, 1'b0);

        // cells written in the fast range and read after the range dropped
        write_cells(4);
        fast = 1'b0;
        #20 read_cells(4);
      end

      POWER: begin
        wait_until(100.0);
        repeat (3) write_cells(16);
      end

      default: $fatal(1, "unknown mode %0d", MODE);
    endcase
    rrst = 1'b1;
    #10 $fclose(file);
    $finish;
  end
endmodule
