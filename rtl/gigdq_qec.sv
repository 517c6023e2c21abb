// QEC on the replicas, DCD at the pad and the replica calibration, with the psdl read engine
// (architecture, Training; design review F2, F3, F9, F13, F15, F17, F18, F19, F23).
//
// A read: clr held CLR cycles (CLRP on the pad, so the data word has reached the pad first),
// SETTLE cycles, therm through two flops, count = its ones (0..64), registered. A count of 0 or
// 64 is clipped: the job never compares and re-ranges. The first read after en rises is a
// warm-up, discarded (F23).
//   replica read   rep_q one-hot in UI k, sel 0 (A) or 1 (B), pol 0
//   pad read       word one-hot (a 1 in UI k of every nibble) or one-cold through the 16:8 stage
//                  and the main path, sel 2 (pad_mon), swap s, pol = one-cold XOR s
// Jobs: RANGE (UI 0..3 one-hot through A), PASS (UI k through A and B, M reads each: n_k),
// PRANGE and PAD (UI k, swap 0 and 1, one-hot and one-cold: 16 reads; D = sum of one-hot less
// one-cold, pad_k = sum of UI k's four).
//
// Ranging: the largest tap whose job sum is >= the mid-scale sum (128 on the replicas, 512 on
// the pad), then that tap or the next, nearer. Replicas set tap, the pad ptap.
//
// QEC: trims 0, range, passes on n'_k = n_k + o_k:
//   E_k = 4 sum_{j<k} n'_j - k S                (S = sum n'_k)
//   stop  when the n'_k are equal, or within one count (NR) with every |E_k| <= 2 NR
//   else  t_k one code against E_k where |E_k| > 2 NR (all inside: where E_k != 0), then all
//         codes less the smallest.
// DCD (pad): range on the pad, then D at code d. The first step goes to d + 1 (d - 1 from 31);
// if |D| did not shrink and its sign held, the walk turns back from d. Stops where D changes
// sign (or is 0), keeping the code of the smaller |D| (F13).
// CAL (F17): pad_k at dcd, then n_k raw; o_k = round(((4 pad_k - Sp) - (4 n_k - Sn)) / 4);
// QEC passes from the present trims on n_k + o_k; a pad read after them: its count spread to
// pspread, and while it is above NR (one count a reading) and rounds are left (CALS), its
// pad_k start the next round (the trims move the pad and the replicas unequally, F14).
// Fail, best codes kept: a clip after RERANGES re-ranges, a trim at 63, PASSES passes, dcd kept
// at 0 or 31, the walk at an end, DSTEPS measurements.
module gigdq_qec #(
  parameter int MB       = 1,      // M = 2^MB reads a replica and UI; one a pad reading
  parameter int PASSES   = 127,
  parameter int RERANGES = 3,
  parameter int DSTEPS   = 40,
  parameter int CALS     = 4,
  parameter int CLR      = 2,
  parameter int CLRP     = 6,
  parameter int SETTLE   = 6
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start_qec,
  input  logic        start_dcd,
  input  logic        start_cal,
  input  logic [23:0] t_in,        // t3..t0, 6 bits each
  input  logic [4:0]  dcd_in,
  input  logic [4:0]  tap_in,
  input  logic [4:0]  ptap_in,
  input  logic [39:0] o_in,        // o3..o0, 10 bits signed each
  output logic        wr,          // t, dcd, tap, ptap, o to the register block
  output logic [23:0] t,
  output logic [4:0]  dcd,
  output logic [4:0]  tap,         // the replicas' tap
  output logic [4:0]  ptap,        // the pad's tap
  output logic [39:0] o,
  output logic        en,
  output logic        pad,         // DQ driver and pad_mon on, data from word
  output logic [15:0] word,
  output logic [3:0]  rep_q,
  output logic [1:0]  sel,         // 0 A, 1 B, 2 pad_mon
  output logic        pol,
  output logic        swap,
  output logic        clr,
  output logic [4:0]  tap_psdl,
  input  logic [63:0] therm,
  output logic        busy,
  output logic        qec_done,
  output logic        qec_fail,
  output logic        dcd_done,
  output logic        dcd_fail,
  output logic        dcd_end,     // one cycle as a DCD run ends
  output logic        cal_done,
  output logic        cal_fail,
  output logic [2:0]  cause,
  output logic [6:0]  passes,
  output logic [8:0]  spread,      // count spread of the codes kept (NR reads summed)
  output logic [8:0]  pspread,     // the pad's count spread after CAL (4 readings summed)
  output logic signed [12:0] dsum  // D at the dcd code kept
);
  localparam int M    = 1 << MB;
  localparam int NR   = 2 * M;
  localparam int NW   = 9;         // n_k <= 256: NR = 4 reads, or a pad UI's 4 readings
  localparam int CW   = 4;
  localparam int PIPE = 6;

  localparam logic [2:0] C_NONE = 3'd0, C_CLIP = 3'd1, C_SPENT = 3'd2, C_TRIM63 = 3'd3,
                         C_DEND = 3'd4, C_DSPENT = 3'd5;

  // ---------------------------------------------------------------- read engine
  localparam logic [1:0] J_RANGE = 2'd0, J_PASS = 2'd1, J_PRANGE = 2'd2, J_PAD = 2'd3;
  localparam logic [1:0] R_IDLE = 2'd0, R_CLR = 2'd1, R_WAIT = 2'd2, R_TAKE = 2'd3;

  logic [1:0]    rs, job;
  logic [CW-1:0] rcnt;
  logic [1:0]    it_k;
  logic          it_r, it_p;       // replica (swap on the pad); one-cold
  logic [MB-1:0] it_m;
  logic          jgo, jdone;
  logic [4*NW-1:0] acc;            // n_3..n_0
  logic signed [12:0] accd;
  logic          clipped;
  logic [63:0]   th1, th2;
  logic [6:0]    count, count_q;
  logic          last, padjob, mlast;
  logic [PIPE-1:0] jd;
  logic          rdone;
  logic          warm;             // the next read is the warm-up after en rose
  logic          rng;              // ranging: psdl at the trial tap
  logic [4:0]    rt;               // trial tap

  always @* begin
    count = '0;
    for (int i = 0; i < 64; i++) count = count + {6'd0, th2[i]};
  end

  assign rdone  = jd[PIPE-1];
  assign padjob = job[1];
  assign mlast  = padjob || (job == J_RANGE) || (it_m == {MB{1'b1}});

  assign word  = it_p ? ~(16'h1111 << it_k) : (16'h1111 << it_k);
  assign rep_q = padjob ? 4'b0000 : (4'b0001 << it_k);
  assign sel   = padjob ? 2'd2 : {1'b0, it_r};
  assign swap  = padjob & it_r;
  assign pol   = padjob ? (it_p ^ it_r) : 1'b0;
  assign clr   = (rs != R_WAIT) && (rs != R_TAKE);
  assign tap_psdl = rng ? rt : (padjob ? ptap : tap);
  assign last  = (job == J_RANGE) ? (it_k == 2'd3)
               : (mlast && it_r && it_k == 2'd3 && (job == J_PASS || it_p));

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
          if (rcnt == (padjob ? CW'(CLRP - 1) : CW'(CLR - 1))) begin rs <= R_WAIT; rcnt <= '0; end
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
            if (!mlast) it_m <= it_m + 1'b1;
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

  // ---------------------------------------------------------------- job arithmetic
  // stage 1: n_k = acc_k (+ o_k on a QEC pass); stage 2: extremes and partial sums, |D|;
  // stage 3: spread and E_k; stage 4: quiet; stage 5: stepped codes; stage 6: their smallest
  logic               addo, raw;
  logic signed [NW+2:0] a0, a1, a2, a3;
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

  function automatic logic [NW-1:0] sat(input logic signed [NW+2:0] a);
    if (a < 0)                              sat = '0;
    else if (a > $signed((NW+3)'(2**NW - 1))) sat = '1;
    else                                    sat = a[NW-1:0];
  endfunction

  assign addo = (job == J_PASS) && !raw;

  always @* begin
    a0 = $signed({3'b000, acc[0*NW +: NW]}) + (addo ? (NW+3)'($signed(o[9:0]))   : '0);
    a1 = $signed({3'b000, acc[1*NW +: NW]}) + (addo ? (NW+3)'($signed(o[19:10])) : '0);
    a2 = $signed({3'b000, acc[2*NW +: NW]}) + (addo ? (NW+3)'($signed(o[29:20])) : '0);
    a3 = $signed({3'b000, acc[3*NW +: NW]}) + (addo ? (NW+3)'($signed(o[39:30])) : '0);
    nmax = (n0 > n1 ? n0 : n1) > (n2 > n3 ? n2 : n3) ? (n0 > n1 ? n0 : n1) : (n2 > n3 ? n2 : n3);
    nmin = (n0 < n1 ? n0 : n1) < (n2 < n3 ? n2 : n3) ? (n0 < n1 ? n0 : n1) : (n2 < n3 ? n2 : n3);
    ssum = {2'b00, n0} + {2'b00, n1} + {2'b00, n2} + {2'b00, n3};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      p_n0 <= '0; p_nmax <= '0; p_nmin <= '0; p_ssum <= '0; p_c2 <= '0; p_c3 <= '0;
      nspread <= '0; e1 <= '0; e2 <= '0; e3 <= '0; quiet <= 1'b0;
      nt0 <= '0; nt1 <= '0; nt2 <= '0; nt3 <= '0; ntmin <= '0;
      absd <= '0; dzero <= 1'b0; n0 <= '0; n1 <= '0; n2 <= '0; n3 <= '0;
    end else begin
      n0     <= sat(a0);
      n1     <= sat(a1);
      n2     <= sat(a2);
      n3     <= sat(a3);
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
  localparam logic [4:0] S_IDLE = 5'd0, S_RANGE = 5'd1, S_SAR = 5'd2, S_SAR_W = 5'd3,
                         S_FIN0_W = 5'd4, S_FIN1_W = 5'd5, S_PASS = 5'd6, S_PASS_W = 5'd7,
                         S_EVAL = 5'd8, S_DMEAS = 5'd9, S_DMEAS_W = 5'd10, S_DEVAL = 5'd11,
                         S_CPAD = 5'd12, S_CPAD_W = 5'd13, S_CREP = 5'd14, S_CREP_W = 5'd15,
                         S_COFF = 5'd16, S_CLAST = 5'd17, S_CLAST_W = 5'd18, S_END = 5'd19;
  localparam logic [1:0] M_QEC = 2'd0, M_DCD = 2'd1, M_CAL = 2'd2;

  logic [4:0]  st, ret;               // ret: where ranging returns
  logic [1:0]  md;                    // the run: QEC, DCD or CAL
  logic        rpad;                  // ranging on the pad
  logic [4:0]  rt_acc;
  logic [2:0]  bitn;
  logic [10:0] s0;                    // range sum at rt_acc
  logic [1:0]  reranges;
  logic [23:0] bt;                    // best codes
  logic [4:0]  btap;
  logic [NW:0] bspread;
  logic [1:0]  dph;                   // 0: at the start code, 1: the probe step, 2: walking
  logic        ddown;                 // walking direction
  logic        dbest;                 // a D measured (bd, bdv valid)
  logic [4:0]  d0, dprev, bd;
  logic signed [12:0] dd0, dprevv, bdv;
  logic [5:0]  dsteps;
  logic        fin;
  logic [4*NW-1:0] pk;                // CAL: the pad counts
  logic [1:0]  cround;                // CAL: the round

  logic [10:0] rsum, tgt;
  logic [10:0] dist0, dist1;
  logic [12:0] absprev, absbest, absd0;
  logic        dsign_change;
  logic [4:0]  keep;
  logic        walk_end;
  logic [10:0] sps;                   // CAL: the pad counts' sum
  logic signed [12:0] ok0, ok1, ok2, ok3;

  always @* begin
    rsum  = 11'(p_ssum);
    tgt   = rpad ? 11'd512 : 11'd128;
    dist0 = (s0 >= tgt) ? s0 - tgt : tgt - s0;
    dist1 = (rsum >= tgt) ? rsum - tgt : tgt - rsum;
    absprev = dprevv[12] ? 13'(-dprevv) : 13'(dprevv);
    absbest = bdv[12]    ? 13'(-bdv)    : 13'(bdv);
    absd0   = dd0[12]    ? 13'(-dd0)    : 13'(dd0);
    dsign_change = dzero || (accd[12] != dprevv[12]);
    keep = (absd <= absprev) ? dcd : dprev;
    walk_end = (ddown && dcd == 5'd0) || (!ddown && dcd == 5'd31);
    // o_k x 4 = (4 pad_k - Sp) - (4 n_k - Sn), n_k the raw replica sums in acc, Sn = p_ssum
    ok0 = 13'(4 * ({4'd0, pk[0 +: NW]} - {4'd0, acc[0 +: NW]}))
          - 13'(sps) + 13'(p_ssum) + 13'sd2;
    ok1 = 13'(4 * ({4'd0, pk[NW +: NW]} - {4'd0, acc[NW +: NW]}))
          - 13'(sps) + 13'(p_ssum) + 13'sd2;
    ok2 = 13'(4 * ({4'd0, pk[2*NW +: NW]} - {4'd0, acc[2*NW +: NW]}))
          - 13'(sps) + 13'(p_ssum) + 13'sd2;
    ok3 = 13'(4 * ({4'd0, pk[3*NW +: NW]} - {4'd0, acc[3*NW +: NW]}))
          - 13'(sps) + 13'(p_ssum) + 13'sd2;
  end

  assign en      = busy;
  assign pad     = busy && (md != M_QEC);
  assign wr      = busy | fin;
  assign dcd_end = fin && (md == M_DCD);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st <= S_IDLE; ret <= S_IDLE; busy <= 1'b0; fin <= 1'b0; jgo <= 1'b0; job <= J_RANGE;
      md <= M_QEC; rpad <= 1'b0; rng <= 1'b0; rt <= 5'd16; raw <= 1'b0;
      qec_done <= 1'b0; qec_fail <= 1'b0; dcd_done <= 1'b0; dcd_fail <= 1'b0;
      cal_done <= 1'b0; cal_fail <= 1'b0; cause <= C_NONE;
      t <= '0; dcd <= 5'd16; tap <= 5'd16; ptap <= 5'd16; o <= '0;
      rt_acc <= '0; bitn <= '0; s0 <= '0; reranges <= '0; passes <= '0; spread <= '0;
      pspread <= '0; bt <= '0; btap <= 5'd16; bspread <= '1; pk <= '0; sps <= '0;
      cround <= '0;
      dph <= '0; ddown <= 1'b0; dbest <= 1'b0; d0 <= 5'd16; dprev <= 5'd16; bd <= 5'd16;
      dd0 <= '0; dprevv <= '0; bdv <= '0; dsteps <= '0; dsum <= '0;
    end else begin
      jgo <= 1'b0;
      fin <= 1'b0;
      case (st)
        S_IDLE: begin
          t <= t_in; dcd <= dcd_in; tap <= tap_in; ptap <= ptap_in; o <= o_in;
          raw <= 1'b0; reranges <= '0;
          if (start_qec) begin
            busy <= 1'b1; md <= M_QEC; qec_done <= 1'b0; qec_fail <= 1'b0; cause <= C_NONE;
            t <= '0; passes <= '0;
            bt <= t_in; btap <= tap_in; bspread <= '1;
            rpad <= 1'b0; ret <= S_PASS; st <= S_RANGE;
          end else if (start_dcd) begin
            busy <= 1'b1; md <= M_DCD; dcd_done <= 1'b0; dcd_fail <= 1'b0; cause <= C_NONE;
            dph <= 2'd0; dsteps <= '0; bd <= dcd_in; bdv <= '0; dbest <= 1'b0;
            rpad <= 1'b1; ret <= S_DMEAS; st <= S_RANGE;
          end else if (start_cal) begin
            busy <= 1'b1; md <= M_CAL; cal_done <= 1'b0; cal_fail <= 1'b0; cause <= C_NONE;
            passes <= '0; bt <= t_in; btap <= tap_in; bspread <= '1; cround <= '0;
            st <= S_CPAD;
          end
        end

        // ranging: largest tap with a sum >= tgt, then that tap or the next, nearer tgt
        S_RANGE: begin
          rng <= 1'b1; rt_acc <= '0; bitn <= 3'd4; st <= S_SAR;
        end
        S_SAR: begin
          rt <= rt_acc | (5'd1 << bitn); job <= rpad ? J_PRANGE : J_RANGE; jgo <= 1'b1;
          st <= S_SAR_W;
        end
        S_SAR_W:
          if (rdone) begin
            if (rsum >= tgt) rt_acc <= rt;
            if (bitn == 3'd0) begin
              rt <= (rsum >= tgt) ? rt : rt_acc;
              jgo <= 1'b1; st <= S_FIN0_W;
            end else begin
              bitn <= bitn - 3'd1; st <= S_SAR;
            end
          end
        S_FIN0_W:
          if (rdone) begin
            s0 <= rsum;
            if (rt == 5'd31) begin
              if (rpad) ptap <= rt; else tap <= rt;
              rng <= 1'b0; st <= ret;
            end else begin
              rt_acc <= rt; rt <= rt + 5'd1; jgo <= 1'b1; st <= S_FIN1_W;
            end
          end
        S_FIN1_W:
          if (rdone) begin
            if (rpad) ptap <= (dist1 < dist0) ? rt : rt_acc;
            else      tap  <= (dist1 < dist0) ? rt : rt_acc;
            rng <= 1'b0; st <= ret;
          end

        // QEC passes (after CAL too)
        S_PASS: begin
          job <= J_PASS; jgo <= 1'b1; st <= S_PASS_W;
        end
        S_PASS_W:
          if (rdone) st <= S_EVAL;
        S_EVAL: begin
          passes <= passes + 7'd1;
          if (clipped) begin
            if (reranges == 2'(RERANGES) || passes == 7'(PASSES - 1)) begin
              if (md == M_CAL) cal_fail <= 1'b1; else qec_fail <= 1'b1;
              cause <= (reranges == 2'(RERANGES)) ? C_CLIP : C_SPENT;
              t <= bt; tap <= btap; st <= S_END;
            end else begin
              reranges <= reranges + 2'd1; rpad <= 1'b0; ret <= S_PASS; st <= S_RANGE;
            end
          end else begin
            if (nspread < bspread) begin
              bt <= t; btap <= tap; bspread <= nspread;
            end
            if (nspread == '0 || (nspread <= (NW+1)'(NR) && quiet)) begin
              spread <= 9'(nspread);
              st <= (md == M_CAL) ? S_CLAST : S_END;
            end else if (passes == 7'(PASSES - 1) || hit63) begin
              if (md == M_CAL) cal_fail <= 1'b1; else qec_fail <= 1'b1;
              cause <= hit63 ? C_TRIM63 : C_SPENT; st <= S_END;
              if (nspread < bspread) spread <= 9'(nspread);
              else begin t <= bt; tap <= btap; spread <= 9'(bspread); end
            end else begin
              t <= {mv3[5:0], mv2[5:0], mv1[5:0], mv0[5:0]}; st <= S_PASS;
            end
          end
        end

        // DCD walk at the pad
        S_DMEAS: begin
          job <= J_PAD; jgo <= 1'b1; st <= S_DMEAS_W;
        end
        S_DMEAS_W:
          if (rdone) st <= S_DEVAL;
        S_DEVAL:
          if (clipped) begin                              // never summed: re-range, again
            if (reranges == 2'(RERANGES)) begin
              dcd_fail <= 1'b1; cause <= C_CLIP; dcd <= bd; dsum <= bdv; st <= S_END;
            end else begin
              reranges <= reranges + 2'd1; rpad <= 1'b1; ret <= S_DMEAS; st <= S_RANGE;
            end
          end else begin
            dsteps <= dsteps + 6'd1;
            if (!dbest || absd < absbest) begin
              bd <= dcd; bdv <= accd; dbest <= 1'b1;
            end
            if (dph == 2'd0) begin
              d0 <= dcd; dd0 <= accd; dprev <= dcd; dprevv <= accd;
              if (dzero) begin
                dsum <= accd; st <= S_END;
                if (dcd == 5'd0 || dcd == 5'd31) begin dcd_fail <= 1'b1; cause <= C_DEND; end
              end else begin
                dph <= 2'd1; ddown <= (dcd == 5'd31);
                dcd <= (dcd == 5'd31) ? dcd - 5'd1 : dcd + 5'd1;
                st <= S_DMEAS;
              end
            end else if (dsign_change) begin
              dcd <= keep; dsum <= (absd <= absprev) ? accd : dprevv; st <= S_END;
              if (keep == 5'd0 || keep == 5'd31) begin dcd_fail <= 1'b1; cause <= C_DEND; end
            end else if (dph == 2'd1 && !(absd < absd0)) begin
              // the probe went the wrong way: turn back and walk from the start code
              dph <= 2'd2; ddown <= ~ddown; dprev <= d0; dprevv <= dd0;
              if ((!ddown && d0 == 5'd0) || (ddown && d0 == 5'd31)) begin
                dcd_fail <= 1'b1; cause <= C_DEND; dcd <= (absd < absbest) ? dcd : bd;
                dsum <= (absd < absbest) ? accd : bdv; st <= S_END;
              end else begin
                dcd <= ddown ? d0 + 5'd1 : d0 - 5'd1; st <= S_DMEAS;
              end
            end else begin
              dph <= 2'd2; dprev <= dcd; dprevv <= accd;
              if (dsteps == 6'(DSTEPS - 1) || walk_end) begin
                dcd_fail <= 1'b1; cause <= walk_end ? C_DEND : C_DSPENT; st <= S_END;
                dcd <= (absd < absbest) ? dcd : bd; dsum <= (absd < absbest) ? accd : bdv;
              end else begin
                dcd <= ddown ? dcd - 5'd1 : dcd + 5'd1; st <= S_DMEAS;
              end
            end
          end

        // CAL: pad counts, raw replica counts, o_k, QEC passes, a last pad read
        S_CPAD: begin
          job <= J_PAD; jgo <= 1'b1; st <= S_CPAD_W;
        end
        S_CPAD_W:
          if (rdone) begin
            if (!clipped) begin
              pk <= acc; sps <= 11'(p_ssum); st <= S_CREP;
            end else if (reranges == 2'(RERANGES)) begin
              cal_fail <= 1'b1; cause <= C_CLIP; st <= S_END;
            end else begin
              reranges <= reranges + 2'd1; rpad <= 1'b1; ret <= S_CPAD; st <= S_RANGE;
            end
          end
        S_CREP: begin
          raw <= 1'b1; job <= J_PASS; jgo <= 1'b1; st <= S_CREP_W;
        end
        S_CREP_W:
          if (rdone) begin
            if (!clipped) st <= S_COFF;
            else if (reranges == 2'(RERANGES)) begin
              raw <= 1'b0; cal_fail <= 1'b1; cause <= C_CLIP; st <= S_END;
            end else begin
              reranges <= reranges + 2'd1; rpad <= 1'b0; ret <= S_CREP; st <= S_RANGE;
            end
          end
        S_COFF: begin
          o <= {ok3[11:2], ok2[11:2], ok1[11:2], ok0[11:2]};
          raw <= 1'b0; st <= S_PASS;
        end
        S_CLAST: begin
          job <= J_PAD; jgo <= 1'b1; st <= S_CLAST_W;
        end
        S_CLAST_W:
          if (rdone) begin
            if (!clipped) begin
              pspread <= 9'(nspread);
              if (nspread <= (NW+1)'(NR) || cround == 2'(CALS - 1)) st <= S_END;
              else begin
                pk <= acc; sps <= 11'(p_ssum); cround <= cround + 2'd1; passes <= '0;
                bspread <= '1;
                st <= S_CREP;
              end
            end else if (reranges == 2'(RERANGES)) begin
              cal_fail <= 1'b1; cause <= C_CLIP; pspread <= '1; st <= S_END;
            end else begin
              reranges <= reranges + 2'd1; rpad <= 1'b1; ret <= S_CLAST; st <= S_RANGE;
            end
          end

        default: begin                                   // S_END
          busy <= 1'b0; fin <= 1'b1; st <= S_IDLE;
          case (md)
            M_DCD:   dcd_done <= 1'b1;
            M_CAL:   cal_done <= 1'b1;
            default: qec_done <= 1'b1;
          endcase
        end
      endcase
    end
endmodule
