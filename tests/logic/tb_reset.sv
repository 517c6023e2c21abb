`timescale 1ns / 1ps
// Reset test: every output of gigdq_logic must be 0 or 1 (no X, no Z) at every clk125 and ld
// edge after reset, in mission mode, through power-down and back. Inputs are held at 0;
// clkdiv runs from reset as in the lane.
module tb_reset;
  logic        c0 = 1'b0, rst_n = 1'b1, ld, clk125;
  logic        reg_we = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata, tx_word = '0, rx_word = '0;
  logic        rx_valid = 1'b0, zq_cmp = 1'b0;
  logic [63:0] therm = '0;
  logic [7:0]  d;
  logic [5:0]  vref, t0, t1, t2, t3;
  logic [2:0]  ffe;
  logic [4:0]  dly, zq_pu, zq_pd, tap, dcd;
  logic [3:0]  rep_q;
  logic [1:0]  psdl_sel;
  logic        tx_en, clk_en, zq_en, zq_side, zq_swap, zq_strobe, qec_en, pm_en, pm_swap;
  logic        psdl_pol, psdl_clr, busy, zq_fail, qec_fail, prbs_locked;
  integer      bad = 0, checks = 0;

  tb_gigdq u_tb (.*);

  wire [112:0] outs = {reg_rdata, d, vref, ffe, dly, zq_pu, zq_pd, t0, t1, t2, t3, dcd, tap,
                       tx_en, clk_en, zq_en, zq_side, zq_swap, zq_strobe, qec_en, rep_q,
                       pm_en, pm_swap, psdl_sel, psdl_pol, psdl_clr, busy, zq_fail, qec_fail, prbs_locked,
                       ld, clk125, 8'd0};
  logic check_on = 1'b0;

  always #1 c0 = ~c0;

  task automatic look(input string where);
    checks = checks + 1;
    if ((^outs) === 1'bx) begin
      bad = bad + 1;
      if (bad <= 10) $display("X or Z after %0d checks (%s): %b", checks, where, outs);
    end
  endtask

  always @(negedge clk125) if (check_on) look("clk125");
  always @(negedge ld)     if (check_on) look("ld");

  task automatic wr(input logic [4:0] a, input logic [15:0] v);
    @(negedge clk125);
    reg_we = 1'b1; reg_addr = a; reg_wdata = v;
    @(negedge clk125);
    reg_we = 1'b0; reg_addr = '0;
  endtask

  initial begin
    #3 rst_n = 1'b0;
    repeat (20) @(posedge c0);
    @(negedge c0);
    rst_n = 1'b1;
    @(negedge clk125);
    check_on = 1'b1;
    for (int a = 0; a < 32; a++) begin             // every read address
      @(negedge clk125); reg_addr = a[4:0];
    end
    reg_addr = '0;
    repeat (64) @(posedge clk125);
    wr(5'h00, 16'h0006);                           // power-down, PRBS on
    repeat (64) @(posedge clk125);
    wr(5'h00, 16'h0004);                           // mission, PRBS on
    repeat (64) @(posedge clk125);
    if (checks < 300) begin
      $display("FAIL: only %0d checks", checks);
      $finish;
    end
    if (bad == 0) $display("PASS: %0d checks, no X or Z at any output after reset", checks);
    else          $display("FAIL: %0d of %0d checks saw X or Z", bad, checks);
    $finish;
  end
endmodule
