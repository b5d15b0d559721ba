// Always-on part of the controller on VDD: the alarm flop and the reset of
// hs_ctrl.

module hs_alarm (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep,
  input  logic set,
  output logic ctrl_rst_n,
  output logic alarm
);

  // hs_ctrl sits behind the header, and its flops power up at random while
  // VDDA ramps. We hold its reset while sleep is high (PD, or VDDA below about
  // half of VDD, from a kit gate on VDD) and release it on the second CLK
  // rising edge after that, at least 62.5 ns later, because a flop that comes
  // up holding a one needs most of a nanosecond more to settle into reset.
  // The delay is counted here since gates on VDDA power up as fast as the
  // flops. With CLK stopped at wake-up, hs_ctrl stays in reset, so READY stays
  // low and the watchdog cannot fire.
  logic awake;

  assign awake = rst_n & !sleep;

  // The release flops see CLK only while awake, since a running CLK costs
  // each of them about 0.6 uA at ff_hot in power-down. CLK is forced high,
  // not low, so that waking in its high phase makes no extra edge.
  logic release_clk, release_first;

  assign release_clk = clk | sleep;

  always_ff @(posedge release_clk or negedge awake)
    if (!awake) {ctrl_rst_n, release_first} <= 2'b00;
    else        {ctrl_rst_n, release_first} <= {release_first, awake};

  // set only clocks the flop, and it is ignored until hs_ctrl is released.
  // Only rst_n clears the flop.
  always_ff @(posedge set or negedge rst_n)
    if (!rst_n)          alarm <= 1'b0;
    else if (ctrl_rst_n) alarm <= 1'b1;

endmodule
