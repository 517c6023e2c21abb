`timescale 1ns / 1ps
// cocotb top: clkdiv's two outputs from one c0 (ld = c0/2, clk125 = c0/4, from reset), both
// set in one process so that their coincident rises reach every flop in the same time step.
module tb_gigdq (
  input  logic        c0,
  input  logic        rst_n,
  output logic        ld,
  output logic        clk125,
  input  logic        reg_we,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  input  logic [15:0] tx_word,
  output logic [7:0]  d,
  input  logic [15:0] rx_word,
  input  logic        rx_valid,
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
  output logic        tx_en,
  output logic        clk_en,
  output logic        zq_en,
  output logic        zq_side,
  output logic        zq_swap,
  output logic        zq_strobe,
  input  logic        zq_cmp,
  output logic        qec_en,
  output logic [3:0]  rep_q,
  output logic        pm_en,
  output logic        pm_swap,
  output logic [1:0]  psdl_sel,
  output logic        psdl_pol,
  output logic        psdl_clr,
  input  logic [63:0] therm,
  output logic        busy,
  output logic        zq_fail,
  output logic        qec_fail,
  output logic        prbs_locked
);
  always @(posedge c0 or negedge rst_n)
    if (!rst_n) begin
      ld     = 1'b0;
      clk125 = 1'b0;
    end else begin
      ld = ~ld;
      if (ld) clk125 = ~clk125;
    end

  gigdq_logic u_logic (.*);
endmodule
