`timescale 1ns/1ps

// d_cosim wrapper. The Icarus shim carries one 32-bit word per port, so a
// wider port stalls ngspice: the outputs are split into ports of 32 bits or less.
module bonsam_cosim #(
  parameter int MODE = 0,
  parameter int REPEATS = 1
) (
  input  logic [0:0]  comparator,
  output logic [31:0] write_strobes,
  output logic [15:0] read_strobes,
  output logic [14:0] control,
  output logic [27:0] searches
);
  logic [15:0] wr, smp, rd;
  logic rrst, cclk, fast, mark, half, swap, busy, sat;
  logic [6:0] code;

  bonsam_sequencer #(.MODE(MODE), .REPEATS(REPEATS)) sequencer (
    .cmp(comparator[0]), .wr, .smp, .rd, .rrst, .cclk, .fast, .mark,
    .code, .half, .swap, .busy, .sat, .searches
  );

  assign write_strobes = {wr, smp};
  assign read_strobes = rd;
  assign control = {rrst, cclk, fast, mark, code, half, swap, busy, sat};
endmodule
