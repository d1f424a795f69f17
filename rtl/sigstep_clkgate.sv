`timescale 1ns/1ps

module sigstep_clkgate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

`ifdef SKY130_CELLS
  sky130_fd_sc_hd__dlclkp_1 gate_cell (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
`else
  logic enable;

  // latch open while CLK is low, so GATE settles before the rising edge
  always_latch
    if (!CLK) enable = GATE;

  assign GCLK = CLK & enable;
`endif

endmodule
