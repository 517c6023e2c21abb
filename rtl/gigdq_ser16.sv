// 16:8 stage: a 16-bit word each clk125 cycle, a byte d[7:0] each ld cycle (250 MHz) to ser8to4,
// bits 7:0 first. ld rises with every clk125 rise and once between (clkdiv, both from c0).
// The word and its toggle are launched on clk125 and taken on the ld rise 4 ns later; d is
// launched on ld and ser8to4 captures it on the next ld.
module gigdq_ser16 (
  input  logic        clk125,
  input  logic        ld,
  input  logic        rst125_n,    // rst_n through the clk125 synchroniser
  input  logic        rstld_n,     // rst_n through the ld synchroniser
  input  logic [15:0] word,
  output logic [7:0]  d
);
  logic [15:0] w;
  logic        wt;             // toggles with each new word
  logic        lt;             // the toggle last taken in the ld domain
  logic [7:0]  hi;

  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) begin
      w  <= '0;
      wt <= 1'b0;
    end else begin
      w  <= word;
      wt <= ~wt;
    end

  always_ff @(posedge ld or negedge rstld_n)
    if (!rstld_n) begin
      lt <= 1'b0;
      hi <= '0;
      d  <= '0;
    end else if (wt != lt) begin
      d  <= w[7:0];
      hi <= w[15:8];
      lt <= wt;
    end else begin
      d  <= hi;
    end
endmodule
