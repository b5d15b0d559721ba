// Always-on alarm flop, powered from VDD through power-down.

module hs_alarm (
  input  logic set,
  input  logic pd,
  input  logic rst_n,
  output logic alarm
);

  // hs_ctrl is unpowered in PD and its set output may toggle at random, so
  // set only clocks the flop and PD makes it hold. Only rst_n clears it.
  always_ff @(posedge set or negedge rst_n)
    if (!rst_n)   alarm <= 1'b0;
    else if (!pd) alarm <= 1'b1;

endmodule
