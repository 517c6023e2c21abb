// Gigdq logic: register block, training sequencers (ZQ, QEC, DCD, CAL), PRBS7 generator and
// checker, 16:8 stage. clk125 and ld come from clkdiv (c0/4 and c0/2, from reset); rst_n is
// asynchronous and reaches each clock domain through its own synchroniser. Modes (register MODE):
//   0 mission      tx_en and clk_en high, d[7:0] from tx_word or the PRBS7 generator
//   1 training     tx_en low; commands start ZQ, QEC, DCD or CAL, which raise zq_en or qec_en;
//                  DCD and CAL also raise tx_en and pm_en and send the sequencer's words
//   2, 3 power-down  every analog enable low, clk_en low (phase buffers), ld and the datapath's
//                  clk125 gated; the register block keeps running and keeps every code
module gigdq_logic (
  input  logic        clk125,
  input  logic        ld,
  input  logic        rst_n,
  // register port (clk125)
  input  logic        reg_we,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  // mission data
  input  logic [15:0] tx_word,
  output logic [7:0]  d,
  input  logic [15:0] rx_word,
  input  logic        rx_valid,
  // codes
  output logic [5:0]  vref,
  output logic [2:0]  ffe,
  output logic [4:0]  dly,
  output logic [4:0]  zq_pu,
  output logic [4:0]  zq_pd,
  output logic [5:0]  t0,
  output logic [5:0]  t1,
  output logic [5:0]  t2,
  output logic [5:0]  t3,
  output logic [4:0]  dcd,
  output logic [4:0]  tap,
  // analog enables
  output logic        tx_en,
  output logic        clk_en,
  // ZQ replica and zq_cmp
  output logic        zq_en,
  output logic        zq_side,
  output logic        zq_swap,
  output logic        zq_strobe,
  input  logic        zq_cmp,
  // QEC replicas, pad_mon and psdl
  output logic        qec_en,
  output logic [3:0]  rep_q,
  output logic        pm_en,
  output logic        pm_swap,
  output logic [1:0]  psdl_sel,
  output logic        psdl_pol,
  output logic        psdl_clr,
  input  logic [63:0] therm,
  // status
  output logic        busy,
  output logic        zq_fail,
  output logic        qec_fail,
  output logic        prbs_locked
);
  logic        rst125_n, rstld_n;
  logic [1:0]  mode;
  logic        prbs_en, run, gclk, gld;
  logic        cmd_zq, cmd_qec, cmd_dcd, cmd_cal, cmd_chk_clear, cmd_gen_restart;
  logic [23:0] t;
  logic [15:0] gen_word, prbs_err, prbs_chk;

  logic        zq_wr, zq_busy, zq_done, zq_fail_pd;
  logic [4:0]  zq_pu_n, zq_pd_n;
  logic        qec_wr, qec_busy, qec_done, qec_fail_q, dcd_done, dcd_fail, dcd_end;
  logic        cal_done, cal_fail, dcd_stale, pad, seq_en;
  logic [23:0] t_n;
  logic [4:0]  dcd_n, tap_n, ptap_n, ptap, tap_reg, tap_psdl;
  logic [39:0] o, o_n;
  logic [15:0] seq_word;
  logic [2:0]  cause;
  logic [6:0]  passes;
  logic [8:0]  spread, pspread;
  logic signed [12:0] dsum;
  logic [15:0] status;

  assign run    = ~mode[1];
  assign tx_en  = (mode == 2'd0) | pad;     // DQ (and DQS) drivers: mission, or DCD and CAL
  assign pm_en  = pad;
  assign qec_en = seq_en;
  assign tap    = qec_busy ? tap_psdl : tap_reg;
  assign clk_en = run;
  assign busy   = zq_busy | qec_busy;
  assign qec_fail = qec_fail_q | dcd_fail | cal_fail;
  assign {t3, t2, t1, t0} = t;

  assign status = {1'b0, cal_fail, cal_done, prbs_locked, 1'b0, cause, dcd_fail, dcd_done,
                   qec_fail_q, qec_done, zq_fail_pd, zq_fail, zq_done, busy};

  gigdq_rst_sync u_rs_clk (.clk(clk125), .rst_n(rst_n), .q(rst125_n));
  gigdq_rst_sync u_rs_ld  (.clk(ld),     .rst_n(rst_n), .q(rstld_n));

  gigdq_icg u_icg_clk (.clk(clk125), .en(run), .gclk(gclk));
  gigdq_icg u_icg_ld  (.clk(ld),     .en(run), .gclk(gld));

  gigdq_regs u_regs (
    .clk(clk125), .rst_n(rst125_n), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
    .rdata(reg_rdata), .busy(busy | cmd_zq | cmd_qec | cmd_dcd | cmd_cal), .status_in(status),
    .prbs_err(prbs_err), .prbs_chk(prbs_chk),
    .qec_info({spread, passes}), .dcd_info({{3{dsum[12]}}, dsum}),
    .zq_wr(zq_wr), .zq_pu_n(zq_pu_n), .zq_pd_n(zq_pd_n),
    .qec_wr(qec_wr), .t_n(t_n), .dcd_n(dcd_n), .tap_n(tap_n), .ptap_n(ptap_n), .o_n(o_n),
    .dcd_end(dcd_end), .pad_info({7'd0, pspread}),
    .mode(mode), .prbs_en(prbs_en), .cmd_zq(cmd_zq), .cmd_qec(cmd_qec), .cmd_dcd(cmd_dcd),
    .cmd_cal(cmd_cal), .cmd_chk_clear(cmd_chk_clear), .cmd_gen_restart(cmd_gen_restart),
    .vref(vref), .ffe(ffe), .dly(dly), .zq_pu(zq_pu), .zq_pd(zq_pd), .t(t), .dcd(dcd),
    .tap(tap_reg), .ptap(ptap), .o(o), .dcd_stale(dcd_stale)
  );

  gigdq_zq u_zq (
    .clk(gclk), .rst_n(rst125_n), .start(cmd_zq), .pu_in(zq_pu), .pd_in(zq_pd), .cmp(zq_cmp),
    .en(zq_en), .side(zq_side), .swap(zq_swap), .strobe(zq_strobe), .wr(zq_wr),
    .pu(zq_pu_n), .pd(zq_pd_n), .busy(zq_busy), .done(zq_done), .fail(zq_fail),
    .fail_pd(zq_fail_pd)
  );

  gigdq_qec u_qec (
    .clk(gclk), .rst_n(rst125_n), .start_qec(cmd_qec), .start_dcd(cmd_dcd),
    .start_cal(cmd_cal), .t_in(t), .dcd_in(dcd), .tap_in(tap_reg), .ptap_in(ptap), .o_in(o),
    .wr(qec_wr), .t(t_n), .dcd(dcd_n), .tap(tap_n), .ptap(ptap_n), .o(o_n),
    .en(seq_en), .pad(pad), .word(seq_word), .rep_q(rep_q), .sel(psdl_sel), .pol(psdl_pol),
    .swap(pm_swap), .clr(psdl_clr), .tap_psdl(tap_psdl), .therm(therm), .busy(qec_busy),
    .qec_done(qec_done), .qec_fail(qec_fail_q), .dcd_done(dcd_done), .dcd_fail(dcd_fail),
    .dcd_end(dcd_end), .cal_done(cal_done), .cal_fail(cal_fail), .cause(cause),
    .passes(passes), .spread(spread), .pspread(pspread), .dsum(dsum)
  );

  gigdq_prbs_gen u_gen (
    .clk(gclk), .rst_n(rst125_n), .restart(cmd_gen_restart), .word(gen_word)
  );

  gigdq_prbs_chk u_chk (
    .clk(gclk), .rst_n(rst125_n), .clear(cmd_chk_clear), .valid(rx_valid), .word(rx_word),
    .locked(prbs_locked), .errors(prbs_err), .checked(prbs_chk)
  );

  gigdq_ser16 u_ser (
    .clk125(gclk), .ld(gld), .rst125_n(rst125_n), .rstld_n(rstld_n),
    .word(pad ? seq_word : (prbs_en ? gen_word : tx_word)), .d(d)
  );
endmodule
