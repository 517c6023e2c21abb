// Self-synchronising PRBS7 checker, 16 bits a cycle, bit 0 first (second review, case 1):
//   locks only on seven received bits that are not all zero;
//   after lock, predicts each bit as the XOR of the bits 7 and 6 places earlier and counts a
//   wrong prediction, or a run of seven zeros (PRBS7 holds at most six), as an error.
// The word and valid are registered at the port; the counts are the sums of 16 compares made
// side by side, a cycle later. errors and checked saturate at 16 bits; clear restarts the
// checker and drops the word it meets.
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
  logic [15:0] w;              // the word, registered at the port
  logic        wv;
  logic [6:0]  h;              // h[0]: the last bit, h[6]: seven bits back
  logic [2:0]  seen;           // bits taken before lock, up to 7
  logic [2:0]  zrun;           // zeros in a row, up to 7

  logic [22:0] x;              // x[0]: seven bits back, x[7 + i]: bit i of the word
  logic [15:0] lk, z7, bad;    // locked before bit i, seven zeros up to bit i, bit i wrong
  logic [15:0] win;            // the seven bits up to bit i are not all zero
  logic [4:0]  nerr, nchk;
  logic [6:0]  h_nx;
  logic [2:0]  zrun_nx;

  always @* begin
    x = {w, h[0], h[1], h[2], h[3], h[4], h[5], h[6]};
    for (int i = 0; i < 16; i++) begin
      win[i] = |x[i + 1 +: 7];
      bad[i] = w[i] ^ x[i] ^ x[i + 1];
      z7[i]  = ~win[i] & ((i >= 6) || (32'(zrun) >= 6 - i));
    end
    lk[0] = locked;
    for (int i = 1; i < 16; i++)
      lk[i] = lk[i - 1] | (win[i - 1] & (32'(seen) + i >= 7));
    nerr = '0;
    nchk = '0;
    for (int i = 0; i < 16; i++) begin
      nchk = nchk + {4'd0, lk[i]};
      nerr = nerr + {4'd0, lk[i] & (bad[i] | z7[i])};
    end
    for (int i = 0; i < 7; i++) h_nx[i] = w[15 - i];
    zrun_nx = 3'd7;
    for (int i = 15; i >= 9; i--)
      if (w[i] && zrun_nx == 3'd7) zrun_nx = 3'(15 - i);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      w <= '0; wv <= 1'b0;
    end else begin
      w <= word; wv <= valid & ~clear;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      h <= '0; seen <= '0; zrun <= '0; locked <= 1'b0; errors <= '0; checked <= '0;
    end else if (clear) begin
      h <= '0; seen <= '0; zrun <= '0; locked <= 1'b0; errors <= '0; checked <= '0;
    end else if (wv) begin
      h       <= h_nx;
      seen    <= 3'd7;
      zrun    <= zrun_nx;
      locked  <= lk[15] | (win[15] & (32'(seen) + 15 >= 7));
      errors  <= ({1'b0, errors}  + nerr > 17'hFFFF) ? 16'hFFFF : errors  + nerr;
      checked <= ({1'b0, checked} + nchk > 17'hFFFF) ? 16'hFFFF : checked + nchk;
    end
endmodule
