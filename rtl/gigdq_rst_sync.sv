// Reset synchroniser: rst_n clears both flops at once; its release reaches q after two rises of
// clk, so every register of the domain leaves reset on one edge.
module gigdq_rst_sync (
  input  logic clk,
  input  logic rst_n,
  output logic q
);
  logic s1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s1 <= 1'b0;
      q  <= 1'b0;
    end else begin
      s1 <= 1'b1;
      q  <= s1;
    end
endmodule
