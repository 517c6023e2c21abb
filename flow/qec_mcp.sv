module gigdq_qec_mcp (
  input logic              clk,
  input logic              rst_n,
  input logic [3:0]        st,
  input logic [35:0]       acc,
  input logic signed [12:0] accd
);
  logic        past = 1'b0;
  logic [35:0] acc_q;
  logic [12:0] accd_q;

  always_ff @(posedge clk) begin
    past   <= 1'b1;
    acc_q  <= acc;
    accd_q <= accd;
  end

  always_comb begin
    if (!past) assume (!rst_n);
    else       assume (rst_n);
    if (past && rst_n && (st == 4'd8 || st == 4'd11))   // S_EVAL, S_DEVAL
      assert (acc == acc_q && accd == accd_q);
  end
endmodule

bind gigdq_qec gigdq_qec_mcp u_mcp (.clk(clk), .rst_n(rst_n), .st(st), .acc(acc), .accd(accd));
