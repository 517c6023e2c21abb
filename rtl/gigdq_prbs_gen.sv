// PRBS7 generator (x^7 + x^6 + 1), 16 bits a cycle, bit 0 first:
// b[n] = b[n-7] XOR b[n-6]; the first seven bits after a restart are the seed, LSB first
// (benches/prbs.py, prbs7).
module gigdq_prbs_gen #(
  parameter logic [6:0] SEED = 7'h5B
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  output logic [15:0] word
);
  logic [6:0]  s;              // the next seven bits to leave, s[0] first
  logic [6:0]  s_nx;
  logic [15:0] w_nx;

  always @* begin
    s_nx = s;
    for (int i = 0; i < 16; i++) begin
      w_nx[i] = s_nx[0];
      s_nx    = {s_nx[0] ^ s_nx[1], s_nx[6:1]};
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      s    <= SEED;
      word <= '0;
    end else if (restart) begin
      s    <= SEED;
      word <= '0;
    end else begin
      s    <= s_nx;
      word <= w_nx;
    end
endmodule
