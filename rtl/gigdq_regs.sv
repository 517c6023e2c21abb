// Register block on the free-running clk125: 16-bit words, 5-bit addresses (rtl/README.md).
// No mode change resets a code; while training is busy the sequencer owns its codes, the bus
// writes neither them nor the mode, and a command is refused.
module gigdq_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [4:0]  addr,
  input  logic [15:0] wdata,
  output logic [15:0] rdata,
  input  logic        busy,
  input  logic [15:0] status_in,     // status bits from the sequencers and the checker; [15] here
  input  logic [15:0] prbs_err,
  input  logic [15:0] prbs_chk,
  input  logic [15:0] qec_info,
  input  logic [15:0] dcd_info,
  input  logic        zq_wr,
  input  logic [4:0]  zq_pu_n,
  input  logic [4:0]  zq_pd_n,
  input  logic        qec_wr,
  input  logic [23:0] t_n,
  input  logic [4:0]  dcd_n,
  input  logic [4:0]  tap_n,
  input  logic [4:0]  ptap_n,
  input  logic [39:0] o_n,
  input  logic        dcd_end,       // a DCD run ended: dcd no longer stale
  input  logic [15:0] pad_info,
  output logic [1:0]  mode,          // 0 mission, 1 training, 2 and 3 power-down
  output logic        prbs_en,       // mission data from the PRBS7 generator
  output logic        cmd_zq,
  output logic        cmd_qec,
  output logic        cmd_dcd,
  output logic        cmd_cal,
  output logic        cmd_chk_clear,
  output logic        cmd_gen_restart,
  output logic [5:0]  vref,
  output logic [2:0]  ffe,
  output logic [4:0]  dly,
  output logic [4:0]  zq_pu,
  output logic [4:0]  zq_pd,
  output logic [23:0] t,             // t3..t0
  output logic [4:0]  dcd,
  output logic [4:0]  tap,
  output logic [4:0]  ptap,
  output logic [39:0] o,             // o3..o0, 10 bits signed each
  output logic        dcd_stale      // ffe written since the last DCD run
);
  localparam logic [4:0] A_MODE = 5'h00, A_CMD = 5'h01, A_STATUS = 5'h02, A_VREF = 5'h03,
                         A_FFE = 5'h04, A_DLY = 5'h05, A_ZQ_PU = 5'h06, A_ZQ_PD = 5'h07,
                         A_T0 = 5'h08, A_T1 = 5'h09, A_T2 = 5'h0A, A_T3 = 5'h0B,
                         A_DCD = 5'h0C, A_TAP = 5'h0D, A_PRBS_ERR = 5'h0E,
                         A_PRBS_CHK = 5'h0F, A_QEC_INFO = 5'h10, A_DCD_INFO = 5'h11,
                         A_O0 = 5'h12, A_O1 = 5'h13, A_O2 = 5'h14, A_O3 = 5'h15,
                         A_PTAP = 5'h16, A_PAD_INFO = 5'h17;

  logic refused;
  logic wr_ok;
  logic cmd_run;

  assign wr_ok   = we && !busy;
  assign cmd_run = we && addr == A_CMD && ({wdata[5], wdata[2:0]} != 4'b0000);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode <= 2'd0; prbs_en <= 1'b1; refused <= 1'b0;
      cmd_zq <= 1'b0; cmd_qec <= 1'b0; cmd_dcd <= 1'b0; cmd_cal <= 1'b0;
      cmd_chk_clear <= 1'b0; cmd_gen_restart <= 1'b0;
      vref <= 6'd45; ffe <= 3'd0; dly <= 5'd7; zq_pu <= 5'd16; zq_pd <= 5'd16;
      t <= '0; dcd <= 5'd16; tap <= 5'd16; ptap <= 5'd16; o <= '0; dcd_stale <= 1'b0;
    end else begin
      cmd_zq <= 1'b0; cmd_qec <= 1'b0; cmd_dcd <= 1'b0; cmd_cal <= 1'b0;
      cmd_chk_clear <= 1'b0; cmd_gen_restart <= 1'b0;
      if (we && addr == A_CMD) begin
        cmd_chk_clear   <= wdata[3];
        cmd_gen_restart <= wdata[4];
      end
      if (cmd_run) begin
        if (busy || mode != 2'd1 ||
            (3'(wdata[0]) + 3'(wdata[1]) + 3'(wdata[2]) + 3'(wdata[5])) != 3'd1) refused <= 1'b1;
        else begin
          refused <= 1'b0;
          cmd_zq  <= wdata[0];
          cmd_qec <= wdata[1];
          cmd_dcd <= wdata[2];
          cmd_cal <= wdata[5];
        end
      end
      if (wr_ok)
        case (addr)
          A_MODE:  begin mode <= wdata[1:0]; prbs_en <= wdata[2]; end
          A_VREF:  vref  <= wdata[5:0];
          A_FFE:   begin ffe <= wdata[2:0]; dcd_stale <= 1'b1; end
          A_DLY:   dly   <= wdata[4:0];
          A_ZQ_PU: zq_pu <= wdata[4:0];
          A_ZQ_PD: zq_pd <= wdata[4:0];
          A_T0:    t[5:0]   <= wdata[5:0];
          A_T1:    t[11:6]  <= wdata[5:0];
          A_T2:    t[17:12] <= wdata[5:0];
          A_T3:    t[23:18] <= wdata[5:0];
          A_DCD:   dcd   <= wdata[4:0];
          A_TAP:   tap   <= wdata[4:0];
          A_PTAP:  ptap  <= wdata[4:0];
          A_O0:    o[9:0]   <= wdata[9:0];
          A_O1:    o[19:10] <= wdata[9:0];
          A_O2:    o[29:20] <= wdata[9:0];
          A_O3:    o[39:30] <= wdata[9:0];
          default: ;
        endcase
      if (zq_wr) begin
        zq_pu <= zq_pu_n;
        zq_pd <= zq_pd_n;
      end
      if (qec_wr) begin
        t    <= t_n;
        dcd  <= dcd_n;
        tap  <= tap_n;
        ptap <= ptap_n;
        o    <= o_n;
      end
      if (dcd_end) dcd_stale <= 1'b0;
    end

  always @*
    case (addr)
      A_MODE:     rdata = {13'd0, prbs_en, mode};
      A_STATUS:   rdata = status_in | {dcd_stale, 3'd0, refused, 11'd0};
      A_VREF:     rdata = {10'd0, vref};
      A_FFE:      rdata = {13'd0, ffe};
      A_DLY:      rdata = {11'd0, dly};
      A_ZQ_PU:    rdata = {11'd0, zq_pu};
      A_ZQ_PD:    rdata = {11'd0, zq_pd};
      A_T0:       rdata = {10'd0, t[5:0]};
      A_T1:       rdata = {10'd0, t[11:6]};
      A_T2:       rdata = {10'd0, t[17:12]};
      A_T3:       rdata = {10'd0, t[23:18]};
      A_DCD:      rdata = {11'd0, dcd};
      A_PTAP:     rdata = {11'd0, ptap};
      A_O0:       rdata = {{6{o[9]}},  o[9:0]};
      A_O1:       rdata = {{6{o[19]}}, o[19:10]};
      A_O2:       rdata = {{6{o[29]}}, o[29:20]};
      A_O3:       rdata = {{6{o[39]}}, o[39:30]};
      A_PAD_INFO: rdata = pad_info;
      A_TAP:      rdata = {11'd0, tap};
      A_PRBS_ERR: rdata = prbs_err;
      A_PRBS_CHK: rdata = prbs_chk;
      A_QEC_INFO: rdata = qec_info;
      A_DCD_INFO: rdata = dcd_info;
      default:    rdata = 16'd0;
    endcase
endmodule
