// ZQ training. PU: the replica's pull-up legs at code pu against RZQ; PD: the pull-up legs at the
// calibrated pu against the pull-down legs at code pd. zq_cmp reads v(zq) against VDDQ/2;
// above = cmp XOR swap (briefs/interfaces.md, ZQ semantics):
//   PU  above: pu too high, step down      PD  above: pd too low, step up
// One step per STEP cycles: code applied, the comparator strobed after a settle count, cmp read
// through two flops, the next code. A search steps from its start code until the reading
// toggles; its boundary b is the lowest code that reads above (PU) or below (PD):
//   b = c       when the toggle came stepping up to code c
//   b = c + 1   when it came stepping down to code c
// Each side searches with swap 0, then swap 1 from where the first stopped; the code is
// (b0 + b1) >> 1, the mean of the two boundaries rounded down, so the comparator's offset
// cancels. A side that finds no toggle in STEPS steps (the code held at 0 or 31 while it counts)
// sets fail and both codes return to what they held at the start.
module gigdq_zq #(
  parameter int STEP      = 16,
  parameter int STROBE_AT = 10,
  parameter int READ_AT   = 14,
  parameter int STEPS     = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [4:0] pu_in,
  input  logic [4:0] pd_in,
  input  logic       cmp,
  output logic       en,
  output logic       side,         // 0: PU replica against RZQ, 1: PD against the PU replica
  output logic       swap,
  output logic       strobe,
  output logic       wr,           // pu, pd to the register block
  output logic [4:0] pu,
  output logic [4:0] pd,
  output logic       busy,
  output logic       done,
  output logic       fail,
  output logic       fail_pd       // the side that failed: 0 PU, 1 PD
);
  localparam int CW = $clog2(STEP);

  logic [CW-1:0] cnt;
  logic [6:0]    nsteps;
  logic          first;            // the next read starts a search
  logic          r0;               // the search's first reading
  logic          up;               // the search's direction
  logic [4:0]    b0;               // boundary found with swap 0
  logic [4:0]    pu_st, pd_st;
  logic          cmp_s1, cmp_s2;
  logic          fin;              // the cycle after the last code is set

  logic          above, want_up;
  logic [4:0]    code, code_up, code_dn, b;
  logic [5:0]    bsum;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cmp_s1 <= 1'b0;
      cmp_s2 <= 1'b0;
    end else begin
      cmp_s1 <= cmp;
      cmp_s2 <= cmp_s1;
    end

  always_comb begin
    above   = cmp_s2 ^ swap;
    want_up = side ? above : ~above;
    code    = side ? pd : pu;
    code_up = (code == 5'd31) ? code : code + 5'd1;
    code_dn = (code == 5'd0)  ? code : code - 5'd1;
    b       = up ? code : code + 5'd1;
    bsum    = {1'b0, b0} + {1'b0, b};
  end

  assign en = busy;
  assign wr = busy | fin;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0; done <= 1'b0; fail <= 1'b0; fail_pd <= 1'b0; fin <= 1'b0;
      side <= 1'b0; swap <= 1'b0; strobe <= 1'b0;
      cnt <= '0; nsteps <= '0; first <= 1'b1; r0 <= 1'b0; up <= 1'b0; b0 <= '0;
      pu <= 5'd16; pd <= 5'd16; pu_st <= 5'd16; pd_st <= 5'd16;
    end else if (!busy) begin
      strobe <= 1'b0;
      fin    <= 1'b0;
      pu     <= pu_in;
      pd     <= pd_in;
      if (start) begin
        busy <= 1'b1; done <= 1'b0; fail <= 1'b0; fail_pd <= 1'b0;
        side <= 1'b0; swap <= 1'b0; cnt <= '0; nsteps <= '0; first <= 1'b1;
        pu_st <= pu_in; pd_st <= pd_in;
      end
    end else begin
      cnt    <= (cnt == CW'(STEP - 1)) ? '0 : cnt + 1'b1;
      strobe <= (cnt == CW'(STROBE_AT - 1));
      if (cnt == CW'(READ_AT)) begin
        if (first || above == r0) begin
          if (first) begin
            r0 <= above;
            up <= want_up;
          end
          if (side) pd <= want_up ? code_up : code_dn;
          else      pu <= want_up ? code_up : code_dn;
          first  <= 1'b0;
          nsteps <= nsteps + 7'd1;
          if (nsteps == 7'(STEPS - 1)) begin
            busy <= 1'b0; done <= 1'b1; fail <= 1'b1; fail_pd <= side; fin <= 1'b1;
            pu <= pu_st; pd <= pd_st;
          end
        end else if (!swap) begin
          b0    <= b;
          swap  <= 1'b1;
          first <= 1'b1;
        end else if (!side) begin
          pu     <= bsum[5:1];
          side   <= 1'b1;
          swap   <= 1'b0;
          first  <= 1'b1;
          nsteps <= '0;
        end else begin
          pd   <= bsum[5:1];
          busy <= 1'b0;
          done <= 1'b1;
          fin  <= 1'b1;
        end
      end
    end
endmodule
