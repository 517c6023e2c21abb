// Clock gate: the enable is latched while the clock is low, so the gated clock has no glitch.
module gigdq_icg (
  input  logic clk,
  input  logic en,
  output logic gclk
);
  logic en_l;

  always_latch
    if (!clk) en_l = en;

  assign gclk = clk & en_l;
endmodule
