#!/usr/bin/env python3
"""Generates the clocking cells: cells/clkdiv.sch, ser8to4.sch, dffr.sch/.sym, mux2.sch/.sym,
phase_dly.sch and clkbuf.sch, each from the device list below, sizes with their reasons.

Run from anywhere: `python3 cells/gen/gen_clk.py`, then `make netlist`. It writes relative to
its own folder (cells/), so rerunning it reproduces the committed schematics exactly. Benches:
benches/clk.sp (clkdiv, ser8to4, clkbuf) and benches/dly.sp (phase_dly).
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch_clk import Sch, sym  # noqa: E402

C = os.path.dirname(os.path.dirname(os.path.abspath(__file__))) + os.sep

# ---------------- dffr: static master-slave D flop, rising edge, async active-low reset
P = [('d', 'in'), ('ck', 'in'), ('rn', 'in'), ('q', 'out'), ('vdd', 'io'), ('vss', 'io')]
s = Sch('dffr: static transmission-gate master-slave D flop, rising edge, rn low clears q (sub-cell of ser8to4)')
s.pins(P)
s.inv('1', 'ck', 'ckb', '0.3u', '0.6u', note='local clock inverters, small: ck input about 1.5 fF')
s.inv('2', 'ckb', 'cki', '0.3u', '0.6u')
s.tg('t1', 'd', 'm', 'ckb', 'cki', '0.4u', '0.6u', note='master input gate, open while ck is low')
s.nand2('nm', 'm', 'rn', 'mb', '0.6u', '0.5u', note='master NAND: mb = not m, forced 1 by reset')
s.inv('k1', 'mb', 'mf', '0.2u', '0.3u', note='weak master keeper, loses to t1')
s.tg('t3', 'mf', 'm', 'cki', 'ckb', '0.2u', '0.3u', note='keeper gate, closed while ck is high')
s.tg('t2', 'mb', 's', 'cki', 'ckb', '0.4u', '0.6u', note='slave gate, open while ck is high')
s.inv('q', 's', 'q', '0.6u', '1.2u', note='output: 15 fF (mux4 input + wire) in about 40 ps at ss_hot')
s.nand2('ns', 'q', 'rn', 'sf', '0.3u', '0.3u', note='slave keeper NAND: reset forces s = 1, q = 0')
s.tg('t4', 'sf', 's', 'ckb', 'cki', '0.2u', '0.3u', note='slave keeper gate, closed while ck is low')
s.write(C + 'dffr.sch'); DFF = sym(C + 'dffr.sym', 'dffr', P)

# ---------------- mux2: y = s ? a : b, NAND-NAND, non-inverting and restoring
P = [('a', 'in'), ('b', 'in'), ('s', 'in'), ('y', 'out'), ('vdd', 'io'), ('vss', 'io')]
s = Sch('mux2: y = s ? a : b, static NAND-NAND (sub-cell of ser8to4)')
s.pins(P)
s.inv('s', 's', 'sb', '0.3u', '0.6u', note='select complement')
s.nand2('a', 'a', 's', 'xa', '0.5u', '0.5u', note='two stages, about 50 ps at ss_hot into a flop input')
s.nand2('b', 'b', 'sb', 'xb', '0.5u', '0.5u')
s.nand2('y', 'xa', 'xb', 'y', '0.6u', '0.6u')
s.write(C + 'mux2.sch'); MUX = sym(C + 'mux2.sym', 'mux2', P)

# ---------------- ser8to4
d = ['d%d' % i for i in range(7, -1, -1)]
P = [(n, 'in') for n in d + ['ld', 'c0', 'c1', 'c2', 'c3', 'rst_n']] + \
    [(n, 'out') for n in ['q3', 'q2', 'q1', 'q0', 'p3', 'p2', 'p1', 'p0']] + [('vdd', 'io'), ('vss', 'io')]
s = Sch('ser8to4: 8:4 flop stage. R <- d on ld rise, H <- R(7:4) on ld fall, lr <- ld on c2; bit k retimed on c(k+2 mod 4), post bit p(k) = q(k-1 mod 4) on the same clock')
s.pins(P)
for i in range(8):
    s.inst('dffr.sym', 'xr%d' % i, DFF, ['d%d' % i, 'ld', 'rst_n', 'r%d' % i, 'vdd', 'vss'],
           note='capture register R' if i == 0 else '')
s.inv('ldb', 'ld', 'ldb', '0.5u', '1.0u', note='H clock, 4 flop clocks plus 10 fF wire')
s.cap('Cldb', 'ldb', 'vss', '10f', note='wire estimate')
for i in range(4):
    s.inst('dffr.sym', 'xh%d' % i, DFF, ['r%d' % (i + 4), 'ldb', 'rst_n', 'h%d' % i, 'vdd', 'vss'],
           note='holding register H: d7..d4 from the ld fall to the next' if i == 0 else '')
s.inst('dffr.sym', 'xlr', DFF, ['ld', 'c2', 'rst_n', 'lr', 'vdd', 'vss'],
       note='lr = ld retimed on c2: high 1..3 ns after the ld rise; 1 ns to every q2, q3 edge')
s.cap('Clr', 'lr', 'vss', '5f', note='wire estimate')
for nm, a, b, sel in [('m0', 'r0', 'h0', 'ld'), ('m1', 'r1', 'h1', 'ld'), ('mp', 'h3', 'r3', 'ld'),
                      ('m2', 'r2', 'h2', 'lr'), ('m3', 'r3', 'h3', 'lr'), ('mq', 'r1', 'h1', 'lr')]:
    s.inst('mux2.sym', 'x' + nm, MUX, [a, b, sel, nm, 'vdd', 'vss'], note='%s = %s ? %s : %s' % (nm, sel, a, b))
for q, m, c in [('q0', 'm0', 'c2'), ('p0', 'mp', 'c2'), ('q1', 'm1', 'c3'), ('p1', 'm0', 'c3'),
                ('q2', 'm2', 'c0'), ('p2', 'mq', 'c0'), ('q3', 'm3', 'c1'), ('p3', 'm2', 'c1')]:
    s.inst('dffr.sym', 'x' + q, DFF, [m, c, 'rst_n', q, 'vdd', 'vss'], note='retime %s from %s on %s' % (q, m, c))
s.write(C + 'ser8to4.sch')

# ---------------- clkdiv (flops drawn flat: ld is the fast path)
# Flop A's slave gate and master gate take c0 itself (NMOS of at2, PMOS of at1 and at3), so the
# slave opens on the c0 rise with no clock inverter in the c0-to-ld path: c0 -> at2 -> sa -> ld.
# The master closes one inverter (a1) later through its NMOS; the loop back to its input
# (sa, ld, ans, at1) takes far longer than that inverter, so no value races through.
P = [('c0', 'in'), ('rst_n', 'in'), ('ld', 'out'), ('clk125', 'out'), ('vdd', 'io'), ('vss', 'io')]
s = Sch('clkdiv: ld = c0/2 (toggle flop A on c0), clk125 = ld/2 (toggle flop B on ld); rst_n low holds both low')
s.pins(P)
s.inv('a1', 'c0', 'ckba', '0.6u', '1.2u', note='the one clock inverter: PMOS of the slave gate, NMOS of the master gate')
s.tg('at1', 'sfa', 'ma', 'ckba', 'c0', '0.6u', '0.9u', note='master gate, open while c0 low; D = sfa = not ld (toggle)')
s.nand2('anm', 'ma', 'rst_n', 'mba', '2.0u', '2.4u', note='master NAND, drives sa through at2: wide, it is on the c0-to-ld path; reset forces mba = 1')
s.inv('ak1', 'mba', 'mfa', '0.2u', '0.3u', note='weak keeper')
s.tg('at3', 'mfa', 'ma', 'c0', 'ckba', '0.2u', '0.3u', note='master keeper gate, closed while c0 high')
s.tg('at2', 'mba', 'sa', 'c0', 'ckba', '2.4u', '3.0u', note='slave gate on c0 itself (NMOS opens at the c0 rise); wide for the ld driver gate')
s.inv('aq', 'sa', 'ld', '4.0u', '8.0u', ng=2, note='ld driver: 12 flop clocks, 3 mux selects, ldb, flop B and 30 fF wire, about 70 fF')
s.nand2('ans', 'ld', 'rst_n', 'sfa', '0.4u', '0.4u', note='slave keeper NAND and toggle feedback')
s.tg('at4', 'sfa', 'sa', 'ckba', 'c0', '0.2u', '0.3u', note='slave keeper gate, closed while c0 low')
s.inv('b1', 'ld', 'ckbb', '0.3u', '0.6u', note='flop B, small: clk125 has no tight budget')
s.inv('b2', 'ckbb', 'ckib', '0.3u', '0.6u')
s.tg('bt1', 'sfb', 'mb', 'ckbb', 'ckib', '0.4u', '0.6u')
s.nand2('bnm', 'mb', 'rst_n', 'mbb', '0.6u', '0.5u')
s.inv('bk1', 'mbb', 'mfb', '0.2u', '0.3u')
s.tg('bt3', 'mfb', 'mb', 'ckib', 'ckbb', '0.2u', '0.3u')
s.tg('bt2', 'mbb', 'sb', 'ckib', 'ckbb', '0.4u', '0.6u')
s.inv('bq', 'sb', 'clk125', '1.0u', '2.0u', note='clk125 to the logic clock tree input')
s.nand2('bns', 'clk125', 'rst_n', 'sfb', '0.3u', '0.3u')
s.tg('bt4', 'sfb', 'sb', 'ckbb', 'ckib', '0.2u', '0.3u')
s.write(C + 'clkdiv.sch')

# ---------------- clkbuf
P = [('a', 'in'), ('y', 'out'), ('vdd', 'io'), ('vss', 'io')]
s = Sch('clkbuf: two inverters, bench phase to a phase net of up to 200 fF, edges <= 50 ps at ss_hot')
s.pins(P)
s.inv('1', 'a', 'n1', '5.0u', '12.0u', ng=2, note='input about 20 fF (an ideal bench source drives it); fan-out 5')
s.inv('2', 'n1', 'y', '24.0u', '56.0u', ng=8, note='200 fF with 20-80 % edges under 50 ps at ss_hot; P/N 2.3 for equal edges')
s.write(C + 'clkbuf.sch')

# ---------------- phase_dly
# Per phase: the phase drives an rhigh resistor straight (the lane's clkbuf is the driver, its
# 40-80 ohm far below R), node x carries five binary MIM units switched to vss, a restore
# inverter and the output inverter. Only two gate stages, so the code-0 delay stays near 100 ps.
# Restore outputs of the complementary phases (c0/c2, c1/c3) are cross-coupled by small
# inverters: each output edge is then the mean of a rising and a falling RC edge, so the restore
# threshold's corner shift does not move the duty.
P = [(n, 'in') for n in ['c0', 'c1', 'c2', 'c3', 'dly4', 'dly3', 'dly2', 'dly1', 'dly0']] + \
    [(n, 'out') for n in ['c0o', 'c1o', 'c2o', 'c3o']] + [('vdd', 'io'), ('vss', 'io')]
s = Sch('phase_dly: four matched RC delay cells, one 5-bit binary code (0 = least delay). Step = 0.69 R Cu with R in rhigh (its negative TC offsets its wcs at 125 C, so the step spreads less than a MOS delay) and Cu a MIM unit; MOS only switches and restores')
s.pins(P)
for k in range(4):
    x, e, o = 'x%d' % k, 'e%d' % k, 'c%do' % k
    s.res('rhigh', 'R%d' % k, 'c%d' % k, x, '2e-6', '0.5e-6',
          note='about 0.7 kohm: the delay resistor, well above the clkbuf and switch resistances' if k == 0 else '')
    for i, mu in enumerate([1, 2, 4, 8, 16]):
        y = 'y%d_%d' % (k, i)
        s.mim('C%d_%d' % (k, i), x, y, '3.05e-6', '3.05e-6', m=mu,
              note='binary MIM units of 3.05x3.05 um (about 14 fF): 31 units give >= 180 ps at ff_cold, a unit <= 12 ps at ss_hot' if (k == 0 and i == 0) else '')
        w = 0.6 * mu
        s.mos('nmos', 'MS%d_%d' % (k, i), y, 'dly%d' % i, 'vss', 'vss', ('%.1fu' % w), ng=(4 if mu >= 8 else 1),
              note='switch 0.6 um a unit: Ron Cu about 10 ps, equal for every bit; wider adds off-state junction load to the code-0 delay' if (k == 0 and i == 0) else '')
    s.inv('r%d' % k, x, e, '5.0u', '13.0u', ng=2,
          note='restore; P/N 2.6 puts its threshold near VDD/2 (equal rise and fall delay); 5u so it drives the output stage in one step' if k == 0 else '')
    s.inv('o%d' % k, e, o, '14.0u', '36.0u', ng=4, note='output: 150 fF (mux4, two replicas, wire); P/N 2.6 as the restore' if k == 0 else '')
    s.cap('Cw%d' % k, x, 'vss', '2f', note='wire estimate' if k == 0 else '')
for a, b in [(0, 2), (1, 3)]:
    s.inv('xa%d' % a, 'e%d' % a, 'e%d' % b, '0.2u', '0.4u',
          note='cross-coupled pair between complementary restore outputs: averages their edges (duty), small so the restore wins' if a == 0 else '')
    s.inv('xb%d' % a, 'e%d' % b, 'e%d' % a, '0.2u', '0.4u')
s.write(C + 'phase_dly.sch')
