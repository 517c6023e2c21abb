// Self-synchronising PRBS7 checker, 16 bits a cycle, bit 0 first (second review, case 1):
//   locks only on seven received bits that are not all zero;
//   after lock, predicts each bit as the XOR of the bits 7 and 6 places earlier and counts a
//   wrong prediction, or a run of seven zeros (PRBS7 holds at most six), as an error.
// errors and checked saturate at 16 bits; clear restarts the checker.
module gigdq_prbs_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        valid,
  input  logic [15:0] word,
  output logic        locked,
  output logic [15:0] errors,
  output logic [15:0] checked
);
  logic [6:0] h;               // h[0]: the last bit, h[6]: seven bits back
  logic [2:0] seen;            // bits taken before lock, up to 7
  logic [2:0] zrun;            // zeros in a row, up to 7

  logic [6:0] h_nx;
  logic [2:0] seen_nx, zrun_nx;
  logic       lk_nx;
  logic [4:0] nerr, nchk;

  always @* begin
    h_nx    = h;
    seen_nx = seen;
    zrun_nx = zrun;
    lk_nx   = locked;
    nerr    = '0;
    nchk    = '0;
    for (int i = 0; i < 16; i++) begin
      zrun_nx = word[i] ? 3'd0 : (zrun_nx == 3'd7 ? 3'd7 : zrun_nx + 3'd1);
      if (!lk_nx) begin
        h_nx    = {h_nx[5:0], word[i]};
        seen_nx = (seen_nx == 3'd7) ? 3'd7 : seen_nx + 3'd1;
        if (seen_nx == 3'd7 && h_nx != 7'd0) lk_nx = 1'b1;
      end else begin
        nchk = nchk + 5'd1;
        if ((word[i] != (h_nx[6] ^ h_nx[5])) || zrun_nx == 3'd7) nerr = nerr + 5'd1;
        h_nx = {h_nx[5:0], word[i]};
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      h <= '0; seen <= '0; zrun <= '0; locked <= 1'b0; errors <= '0; checked <= '0;
    end else if (clear) begin
      h <= '0; seen <= '0; zrun <= '0; locked <= 1'b0; errors <= '0; checked <= '0;
    end else if (valid) begin
      h       <= h_nx;
      seen    <= seen_nx;
      zrun    <= zrun_nx;
      locked  <= lk_nx;
      errors  <= ({1'b0, errors}  + nerr > 17'hFFFF) ? 16'hFFFF : errors  + nerr;
      checked <= ({1'b0, checked} + nchk > 17'hFFFF) ? 16'hFFFF : checked + nchk;
    end
endmodule
