// QEC and DCD training on the replicas and the psdl (architecture, Training; design review F2,
// F3, F9, F13 and the second round's case 3).
//
// A read: the replicas send rep_q (one-hot: a 1 in UI k; one-cold: a 0 in UI k, psdl pol = 1)
// through replica sel (0 A, 1 B); clr is held for CLR cycles, released, and after SETTLE cycles
// therm is taken through two flops; the count is its number of ones (0..64). A count of 0 or 64
// is clipped: it marks the job, which then never compares. The first read after en rises is a
// warm-up, taken and discarded: psdl's first pulse after an enable reads low (F23).
//
// Ranging: with the trims as they are, the tap (0..31) whose four one-hot counts through A have
// a sum nearest 4 x 32 (a successive approximation for the largest tap with sum >= 128, then
// that tap or the next). The mean of the four UIs does not move, so one ranging serves a run.
//
// QEC: trims 0, range, then passes. A pass sums each UI's one-hot count over replicas A and B,
// M reads each (n_k, NR = 2M reads, so replica offset cancels), and with S = sum n_k:
//   stop (codes kept)  when the counts are equal, or lie within one count (NR) while every
//                      phase's cumulative error is within half a count (second round, case 3)
//   E_k = 4 sum_{j<k} n_j - k S   (4 x e_k, e_k = sum_{j<k} (n_j - mean n))
//   t_k moves one code against E_k where |E_k| > 2 NR (all E_k inside that: where E_k != 0),
//   then every code drops by the smallest, so the smallest is 0 (only delay is added).
// A clipped pass re-ranges, at most RERANGES times. Fail, with the codes of the smallest count
// spread (or the start codes, when no pass compared) and their tap: a count still clipped,
// a trim at 63, PASSES passes spent (F3, F9).
//
// DCD: range, then D = sum over k, replicas, M reads of (one-hot count - one-cold count) at the
// code d held. The sign of a code's effect on D is measured, not assumed: the first step goes
// to d + 1 (d - 1 from 15); if |D| did not shrink and its sign held, the walk turns back and
// steps from d the other way. The walk stops where the sign of D changes (or D = 0) and keeps,
// of the last two codes, the one with the smaller |D| (F13). Fail (keeping the code of the
// smallest |D|): the kept code at 0 or 15, the walk at 0 or 15 without a sign change (F9), a
// clipped count, DSTEPS measurements spent.
//
// Timing: the count of th2 is registered before the read engine adds it; the pass result is
// built from acc and accd in PIPE registered stages, and the sequencer acts on jdone PIPE
// cycles late (rdone), when every stage holds the finished job.
module gigdq_qec #(
  parameter int MB       = 1,      // M = 2^MB reads a replica and UI
  parameter int PASSES   = 127,
  parameter int RERANGES = 3,
  parameter int DSTEPS   = 18,
  parameter int CLR      = 2,
  parameter int SETTLE   = 6
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start_qec,
  input  logic        start_dcd,
  input  logic [23:0] t_in,        // t3..t0, 6 bits each
  input  logic [3:0]  dcd_in,
  input  logic [4:0]  tap_in,
  output logic        wr,          // t, dcd, tap to the register block
  output logic [23:0] t,
  output logic [3:0]  dcd,
  output logic [4:0]  tap,
  output logic        en,
  output logic [3:0]  rep_q,
  output logic        sel,
  output logic        pol,
  output logic        clr,
  input  logic [63:0] therm,
  output logic        busy,
  output logic        qec_done,
  output logic        qec_fail,
  output logic        dcd_done,
  output logic        dcd_fail,
  output logic [2:0]  cause,
  output logic [6:0]  passes,
  output logic [8:0]  spread,      // count spread of the codes kept (NR reads summed)
  output logic signed [12:0] dsum  // D at the dcd code kept
);
  localparam int M    = 1 << MB;
  localparam int NR   = 2 * M;
  localparam int NW   = 8 + MB;    // n_k <= 64 NR
  localparam int CW   = 4;
  localparam int PIPE = 5;

  localparam logic [2:0] C_NONE = 3'd0, C_CLIP = 3'd1, C_SPENT = 3'd2, C_TRIM63 = 3'd3,
                         C_DEND = 3'd4, C_DSPENT = 3'd5;

  // ---------------------------------------------------------------- read engine
  localparam logic [1:0] J_RANGE = 2'd0, J_PASS = 2'd1, J_DCD = 2'd2;
  localparam logic [1:0] R_IDLE = 2'd0, R_CLR = 2'd1, R_WAIT = 2'd2, R_TAKE = 2'd3;

  logic [1:0]    rs, job;
  logic [CW-1:0] rcnt;
  logic [1:0]    it_k;
  logic          it_r, it_p;
  logic [MB-1:0] it_m;
  logic          jgo, jdone;
  logic [4*NW-1:0] acc;            // n_3..n_0
  logic signed [12:0] accd;
  logic          clipped;
  logic [63:0]   th1, th2;
  logic [6:0]    count, count_q;
  logic          last;
  logic [PIPE-1:0] jd;
  logic          rdone;
  logic          warm;             // the next read is the warm-up after en rose

  always @* begin
    count = '0;
    for (int i = 0; i < 64; i++) count = count + {6'd0, th2[i]};
  end

  assign rdone = jd[PIPE-1];

  assign rep_q = it_p ? ~(4'b0001 << it_k) : (4'b0001 << it_k);
  assign sel   = it_r;
  assign pol   = it_p;
  assign clr   = (rs != R_WAIT) && (rs != R_TAKE);
  assign last  = (job == J_RANGE) ? (it_k == 2'd3)
               : (it_m == {MB{1'b1}} && it_r && it_k == 2'd3 && (job == J_PASS || it_p));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      th1 <= '0;
      th2 <= '0;
      count_q <= '0;
      jd <= '0;
    end else begin
      th1 <= therm;
      th2 <= th1;
      count_q <= count;
      jd <= {jd[PIPE-2:0], jdone};
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rs <= R_IDLE; rcnt <= '0; jdone <= 1'b0;
      it_k <= '0; it_r <= 1'b0; it_p <= 1'b0; it_m <= '0;
      acc <= '0; accd <= '0; clipped <= 1'b0; warm <= 1'b1;
    end else begin
      jdone <= 1'b0;
      if (!en) warm <= 1'b1;
      case (rs)
        R_IDLE:
          if (jgo) begin
            rs <= R_CLR; rcnt <= '0;
            it_k <= '0; it_r <= 1'b0; it_p <= 1'b0; it_m <= '0;
            acc <= '0; accd <= '0; clipped <= 1'b0;
          end
        R_CLR:
          if (rcnt == CW'(CLR - 1)) begin rs <= R_WAIT; rcnt <= '0; end
          else rcnt <= rcnt + 1'b1;
        R_WAIT:
          if (rcnt == CW'(SETTLE + 2)) rs <= R_TAKE;
          else rcnt <= rcnt + 1'b1;
        default: if (warm) begin                         // R_TAKE, warm-up: discarded
          warm <= 1'b0; rcnt <= '0; rs <= R_CLR;
        end else begin                                   // R_TAKE
          acc[NW*it_k +: NW] <= acc[NW*it_k +: NW] + NW'(count_q);
          accd    <= it_p ? accd - 13'(count_q) : accd + 13'(count_q);
          clipped <= clipped | (count_q == 7'd0) | (count_q == 7'd64);
          rcnt    <= '0;
          if (last) begin
            rs <= R_IDLE; jdone <= 1'b1;
          end else begin
            rs <= R_CLR;
            if (job != J_RANGE && it_m != {MB{1'b1}}) it_m <= it_m + 1'b1;
            else begin
              it_m <= '0;
              if (job != J_RANGE && !it_r) it_r <= 1'b1;
              else begin
                it_r <= 1'b0;
                it_k <= it_k + 2'd1;
                if (it_k == 2'd3) it_p <= 1'b1;
              end
            end
          end
        end
      endcase
    end

  // ---------------------------------------------------------------- pass arithmetic
  // stage 1: n_k extremes and partial sums; stage 2: spread and E_k; stage 3: quiet;
  // stage 4: stepped codes; stage 5: their smallest. |accd| and its sign in stage 1.
  logic [NW-1:0]      n0, n1, n2, n3, nmax, nmin;
  logic [NW-1:0]      p_n0, p_nmax, p_nmin;
  logic [NW+1:0]      ssum, p_ssum, p_c2, p_c3;
  logic [NW:0]        nspread;
  logic signed [15:0] e1, e2, e3;
  logic               quiet;
  logic signed [15:0] th;
  logic signed [7:0]  nt0, nt1, nt2, nt3, ntmin;
  logic signed [7:0]  mv0, mv1, mv2, mv3;
  logic               hit63;
  logic [12:0]        absd;
  logic               dzero;

  function automatic logic signed [7:0] step(input logic [5:0] code, input logic signed [15:0] e,
                                            input logic signed [15:0] lim);
    if (e > lim)       step = $signed({2'b00, code}) - 8'sd1;
    else if (e < -lim) step = $signed({2'b00, code}) + 8'sd1;
    else               step = $signed({2'b00, code});
  endfunction

  always @* begin
    n0 = acc[0*NW +: NW];
    n1 = acc[1*NW +: NW];
    n2 = acc[2*NW +: NW];
    n3 = acc[3*NW +: NW];
    nmax = (n0 > n1 ? n0 : n1) > (n2 > n3 ? n2 : n3) ? (n0 > n1 ? n0 : n1) : (n2 > n3 ? n2 : n3);
    nmin = (n0 < n1 ? n0 : n1) < (n2 < n3 ? n2 : n3) ? (n0 < n1 ? n0 : n1) : (n2 < n3 ? n2 : n3);
    ssum = {2'b00, n0} + {2'b00, n1} + {2'b00, n2} + {2'b00, n3};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      p_n0 <= '0; p_nmax <= '0; p_nmin <= '0; p_ssum <= '0; p_c2 <= '0; p_c3 <= '0;
      nspread <= '0; e1 <= '0; e2 <= '0; e3 <= '0; quiet <= 1'b0;
      nt0 <= '0; nt1 <= '0; nt2 <= '0; nt3 <= '0; ntmin <= '0;
      absd <= '0; dzero <= 1'b0;
    end else begin
      p_n0   <= n0;
      p_nmax <= nmax;
      p_nmin <= nmin;
      p_ssum <= ssum;
      p_c2   <= {2'b00, n0} + {2'b00, n1};
      p_c3   <= {2'b00, n0} + {2'b00, n1} + {2'b00, n2};
      absd   <= accd[12] ? 13'(-accd) : 13'(accd);
      dzero  <= (accd == 13'sd0);

      nspread <= {1'b0, p_nmax} - {1'b0, p_nmin};
      e1 <= $signed(16'(4 * p_n0)) - $signed(16'(p_ssum));
      e2 <= $signed(16'(4 * p_c2)) - $signed(16'(2 * p_ssum));
      e3 <= $signed(16'(4 * p_c3)) - $signed(16'(3 * p_ssum));

      quiet <= (e1 <= 16'sd2 * NR) && (e1 >= -16'sd2 * NR) &&
               (e2 <= 16'sd2 * NR) && (e2 >= -16'sd2 * NR) &&
               (e3 <= 16'sd2 * NR) && (e3 >= -16'sd2 * NR);

      nt0 <= $signed({2'b00, t[5:0]});
      nt1 <= step(t[11:6],  e1, th);
      nt2 <= step(t[17:12], e2, th);
      nt3 <= step(t[23:18], e3, th);

      ntmin <= (nt0 < nt1 ? nt0 : nt1) < (nt2 < nt3 ? nt2 : nt3) ? (nt0 < nt1 ? nt0 : nt1)
                                                                 : (nt2 < nt3 ? nt2 : nt3);
    end

  always @* begin
    th  = quiet ? 16'sd0 : 16'sd2 * NR;
    mv0 = nt0 - ntmin;
    mv1 = nt1 - ntmin;
    mv2 = nt2 - ntmin;
    mv3 = nt3 - ntmin;
    hit63 = (mv0 >= 8'sd63) || (mv1 >= 8'sd63) || (mv2 >= 8'sd63) || (mv3 >= 8'sd63);
  end

  // ---------------------------------------------------------------- sequencer
  localparam logic [3:0] S_IDLE = 4'd0, S_RANGE = 4'd1, S_SAR = 4'd2, S_SAR_W = 4'd3,
                         S_FIN0_W = 4'd4, S_FIN1_W = 4'd5, S_PASS = 4'd6, S_PASS_W = 4'd7,
                         S_EVAL = 4'd8, S_DMEAS = 4'd9, S_DMEAS_W = 4'd10, S_DEVAL = 4'd11,
                         S_END = 4'd12;

  logic [3:0]  st;
  logic        dmode;                 // the run is DCD
  logic [4:0]  tap_acc;
  logic [2:0]  bitn;
  logic [9:0]  s0;                    // range sum at tap_acc
  logic [1:0]  reranges;
  logic [23:0] bt;                    // best codes
  logic [4:0]  btap;
  logic [NW:0] bspread;
  logic [1:0]  dph;                   // 0: at the start code, 1: the probe step, 2: walking
  logic        ddown;                 // walking direction
  logic [3:0]  d0, dprev, bd;
  logic signed [12:0] dd0, dprevv, bdv;
  logic [4:0]  dsteps;
  logic        fin;

  logic [9:0]  rsum;
  logic [9:0]  dist0, dist1;
  logic [12:0] absprev, absbest, absd0;
  logic        dsign_change;
  logic [3:0]  keep;

  always @* begin
    rsum  = 10'(p_ssum);
    dist0 = (s0 >= 10'd128) ? s0 - 10'd128 : 10'd128 - s0;
    dist1 = (rsum >= 10'd128) ? rsum - 10'd128 : 10'd128 - rsum;
    absprev = dprevv[12] ? 13'(-dprevv) : 13'(dprevv);
    absbest = bdv[12]    ? 13'(-bdv)    : 13'(bdv);
    absd0   = dd0[12]    ? 13'(-dd0)    : 13'(dd0);
    dsign_change = dzero || (accd[12] != dprevv[12]);
    keep = (absd <= absprev) ? dcd : dprev;
  end

  assign en = busy;
  assign wr = busy | fin;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= S_IDLE; busy <= 1'b0; fin <= 1'b0; jgo <= 1'b0; job <= J_RANGE; dmode <= 1'b0;
      qec_done <= 1'b0; qec_fail <= 1'b0; dcd_done <= 1'b0; dcd_fail <= 1'b0; cause <= C_NONE;
      t <= '0; dcd <= 4'd8; tap <= 5'd16;
      tap_acc <= '0; bitn <= '0; s0 <= '0; reranges <= '0; passes <= '0; spread <= '0;
      bt <= '0; btap <= 5'd16; bspread <= '1;
      dph <= '0; ddown <= 1'b0; d0 <= 4'd8; dprev <= 4'd8; bd <= 4'd8;
      dd0 <= '0; dprevv <= '0; bdv <= '0; dsteps <= '0; dsum <= '0;
    end else begin
      jgo <= 1'b0;
      fin <= 1'b0;
      case (st)
        S_IDLE: begin
          t <= t_in; dcd <= dcd_in; tap <= tap_in;
          if (start_qec) begin
            busy <= 1'b1; dmode <= 1'b0; qec_done <= 1'b0; qec_fail <= 1'b0; cause <= C_NONE;
            t <= '0; passes <= '0; reranges <= '0;
            bt <= t_in; btap <= tap_in; bspread <= '1;
            st <= S_RANGE;
          end else if (start_dcd) begin
            busy <= 1'b1; dmode <= 1'b1; dcd_done <= 1'b0; dcd_fail <= 1'b0; cause <= C_NONE;
            dph <= 2'd0; dsteps <= '0; bd <= dcd_in; bdv <= '0;
            st <= S_RANGE;
          end
        end

        // ranging: largest tap with a sum >= 128, then that tap or the next, nearer 128
        S_RANGE: begin
          tap_acc <= '0; bitn <= 3'd4; st <= S_SAR;
        end
        S_SAR: begin
          tap <= tap_acc | (5'd1 << bitn); job <= J_RANGE; jgo <= 1'b1; st <= S_SAR_W;
        end
        S_SAR_W:
          if (rdone) begin
            if (rsum >= 10'd128) tap_acc <= tap;
            if (bitn == 3'd0) begin
              tap <= (rsum >= 10'd128) ? tap : tap_acc;
              jgo <= 1'b1; st <= S_FIN0_W;
            end else begin
              bitn <= bitn - 3'd1; st <= S_SAR;
            end
          end
        S_FIN0_W:
          if (rdone) begin
            s0 <= rsum;
            if (tap == 5'd31) st <= dmode ? S_DMEAS : S_PASS;
            else begin
              tap_acc <= tap; tap <= tap + 5'd1; jgo <= 1'b1; st <= S_FIN1_W;
            end
          end
        S_FIN1_W:
          if (rdone) begin
            if (!(dist1 < dist0)) tap <= tap_acc;
            st <= dmode ? S_DMEAS : S_PASS;
          end

        // QEC passes
        S_PASS: begin
          job <= J_PASS; jgo <= 1'b1; st <= S_PASS_W;
        end
        S_PASS_W:
          if (rdone) st <= S_EVAL;
        S_EVAL: begin
          passes <= passes + 7'd1;
          if (clipped) begin
            if (reranges == 2'(RERANGES) || passes == 7'(PASSES - 1)) begin
              qec_fail <= 1'b1; cause <= (reranges == 2'(RERANGES)) ? C_CLIP : C_SPENT;
              t <= bt; tap <= btap; st <= S_END;
            end else begin
              reranges <= reranges + 2'd1; st <= S_RANGE;
            end
          end else begin
            if (nspread < bspread) begin
              bt <= t; btap <= tap; bspread <= nspread;
            end
            if (nspread == '0 || (nspread <= (NW+1)'(NR) && quiet)) begin
              spread <= 9'(nspread); st <= S_END;
            end else if (passes == 7'(PASSES - 1)) begin
              qec_fail <= 1'b1; cause <= C_SPENT; st <= S_END;
              if (nspread < bspread) spread <= 9'(nspread);
              else begin t <= bt; tap <= btap; spread <= 9'(bspread); end
            end else if (hit63) begin
              qec_fail <= 1'b1; cause <= C_TRIM63; st <= S_END;
              if (nspread < bspread) spread <= 9'(nspread);
              else begin t <= bt; tap <= btap; spread <= 9'(bspread); end
            end else begin
              t <= {mv3[5:0], mv2[5:0], mv1[5:0], mv0[5:0]}; st <= S_PASS;
            end
          end
        end

        // DCD walk
        S_DMEAS: begin
          job <= J_DCD; jgo <= 1'b1; st <= S_DMEAS_W;
        end
        S_DMEAS_W:
          if (rdone) st <= S_DEVAL;
        S_DEVAL: begin
          dsteps <= dsteps + 5'd1;
          if (!clipped && (dsteps == '0 || absd < absbest)) begin
            bd <= dcd; bdv <= accd;
          end
          if (clipped) begin
            dcd_fail <= 1'b1; cause <= C_CLIP; dcd <= bd; dsum <= bdv; st <= S_END;
          end else if (dph == 2'd0) begin
            d0 <= dcd; dd0 <= accd; dprev <= dcd; dprevv <= accd;
            if (dzero) begin
              dsum <= accd; st <= S_END;
              if (dcd == 4'd0 || dcd == 4'd15) begin dcd_fail <= 1'b1; cause <= C_DEND; end
            end else begin
              dph <= 2'd1; ddown <= (dcd == 4'd15);
              dcd <= (dcd == 4'd15) ? dcd - 4'd1 : dcd + 4'd1;
              st <= S_DMEAS;
            end
          end else if (dsign_change) begin
            dcd <= keep; dsum <= (absd <= absprev) ? accd : dprevv; st <= S_END;
            if (keep == 4'd0 || keep == 4'd15) begin dcd_fail <= 1'b1; cause <= C_DEND; end
          end else if (dph == 2'd1 && !(absd < absd0)) begin
            // the probe went the wrong way: turn back and walk from the start code
            dph <= 2'd2; ddown <= ~ddown; dprev <= d0; dprevv <= dd0;
            if ((!ddown && d0 == 4'd0) || (ddown && d0 == 4'd15)) begin
              dcd_fail <= 1'b1; cause <= C_DEND; dcd <= (absd < absbest) ? dcd : bd;
              dsum <= (absd < absbest) ? accd : bdv; st <= S_END;
            end else begin
              dcd <= ddown ? d0 + 4'd1 : d0 - 4'd1; st <= S_DMEAS;
            end
          end else begin
            dph <= 2'd2; dprev <= dcd; dprevv <= accd;
            if (dsteps == 5'(DSTEPS - 1)) begin
              dcd_fail <= 1'b1; cause <= C_DSPENT; st <= S_END;
              dcd <= (absd < absbest) ? dcd : bd; dsum <= (absd < absbest) ? accd : bdv;
            end else if ((ddown && dcd == 4'd0) || (!ddown && dcd == 4'd15)) begin
              dcd_fail <= 1'b1; cause <= C_DEND; st <= S_END;
              dcd <= (absd < absbest) ? dcd : bd; dsum <= (absd < absbest) ? accd : bdv;
            end else begin
              dcd <= ddown ? dcd - 4'd1 : dcd + 4'd1; st <= S_DMEAS;
            end
          end
        end

        default: begin                                   // S_END
          busy <= 1'b0; fin <= 1'b1; st <= S_IDLE;
          if (dmode) dcd_done <= 1'b1; else qec_done <= 1'b1;
        end
      endcase
    end
endmodule
