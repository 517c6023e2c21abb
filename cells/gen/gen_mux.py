#!/usr/bin/env python3
"""Generates the serialiser output cells: cells/trimph.sch/.sym (trimmed phase buffer with a
matched true/complement split), cells/mux4.sch (quarter-rate 4:1 mux, main and inverted post
bits), cells/dqs_mux.sch (the same stack with data 1,0,1,0) and cells/predrv.sch (predriver
with the 4-bit DCD trim), each from the device list below, sizes with their reasons.

Run from anywhere: `python3 cells/gen/gen_mux.py`, then `make netlist`. It writes relative to
its own folder (cells/), so rerunning it reproduces the committed schematics exactly.
Benches: benches/trim.sp (trim range, step, monotonic), benches/split.sp (true/complement
skew, out/outp lock, mux delay and rise/fall difference), benches/predrv.sp.
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch_mux import Sch, sym  # noqa: E402

C = os.path.dirname(os.path.dirname(os.path.abspath(__file__))) + os.sep

# Sizes in um (L = 0.13 um unless given).
P = dict(
    # trimph: the trim design (driver and switched PMOS-gate cap bank) of the first pass
    drv_n=3.5, drv_en=14.0, drv_p=6.0, park_x=0.3, sw_w=0.3, cap_w=0.70, cap_l=0.13,
    t1_n=1.5, t1_p=3.0, tg_n=1.1, tg_p=2.2,
    o_n=3.0, o_p=6.0, xc_n=0.6, xc_p=1.2,
    wire_ph=10,                    # fF per split output
    # mux4 / dqs_mux windows (clocked tri-state branches) and output inverter
    b_n=3.0, b_p=7.0, bd_n=4.0, bd_p=8.8, park_n=0.3, pinv_n=0.3, pinv_p=0.6,
    wire_out=20,
    # predrv
    pn_n=2.35, pn_e=10.0, pn_p=4.5, pn_pe=0.3, p2_n=6.0, p2_p=12.0, ft_n=6.0, ft_p=19.8, ft_ng=4,
    fs_n=0.3, fs_p=0.9, p3_n=18.0, p3_p=36.0, p3_ng=4, p4_n=64.0, p4_p=128.0, p4_ng=16, wire_pd=5,
)

TP = ['c', 'en', 't5', 't4', 't3', 't2', 't1', 't0', 'ct', 'cb', 'vdd', 'vss']


def trimph():
    p = P
    s = Sch("trimph: trimmed phase buffer. c -> trim driver NAND2(c, en) -> x (6-bit switched MOS caps) -> matched true/complement split ct, cb. en = 0 parks ct low, cb high.")
    pins = [('i', 'c'), ('i', 'en')] + [('i', 't%d' % i) for i in range(5, -1, -1)] + [('o', 'ct'), ('o', 'cb'), ('io', 'vdd'), ('io', 'vss')]
    s.ports(pins)
    s.note("Rising c moves x down: the trimmed edge is the NMOS discharge of x; code 0 = least delay.")
    s.note("Each trim unit: an NMOS switch (gate t_i) to a PMOS gate cap tied to vdd, m = 2^i units for bit i.")
    s.note("The PMOS cap inverts only below vdd - |Vtp|: less of it at ss (high Vt, low vdd) than at ff, which")
    s.note("partly cancels the driver's corner spread.")
    s.note("The phase drives the trim driver directly (a NAND2 with en, the en device 4 x wide): no stage ahead of the trim.")
    s.note("Split: true = two inverters, complement = transmission gate + inverter (same stage count, F5);")
    s.note("a weak cross-coupled inverter pair at the outputs pulls the crossings together.")
    s.newrow("trim driver (NAND2 with en) and the 6-bit switched MOS capacitor bank on x")
    s.mos('MN4', 'nmos', 'x', 'c', 'ne', 'vss', p['drv_n'], why='phase input at the output side; with MN1 in series its resistance times the unit cap sets the step: 0.6 ps at ff_cold, <= 1.3 ps at ss_hot; c sees about 20 fF (limit 40 fF)')
    s.mos('MN1', 'nmos', 'ne', 'en', 'vss', 'vss', p['drv_en'], why='en, static: 4 x MN4 so that the stack keeps the first pass driver resistance (MN4 widened 1.25 x)')
    s.mos('MP4', 'pmos', 'x', 'c', 'vdd', 'vdd', p['drv_p'], why='restores x between edges')
    s.mos('MP1', 'pmos', 'x', 'en', 'vdd', 'vdd', p['park_x'], why='en = 0 holds x high: ct low, cb high (phases parked)')
    for i in range(6):
        s.mos('MS%d' % i, 'nmos', 'x', 't%d' % i, 'k%d' % i, 'vss', p['sw_w'], m=2 ** i, why='switch of bit %d, %d units: same R*C per unit keeps the bank linear' % (i, 2 ** i))
        s.mos('MC%d' % i, 'pmos', 'vdd', 'k%d' % i, 'vdd', 'vdd', p['cap_w'], l=p['cap_l'], m=2 ** i, why='gate cap of bit %d (%d units); 0.70 um so that the range is 39.6 ps at ff_cold (>= 36) and the step 1.14 ps at ss_hot (<= 1.3)' % (i, 2 ** i))
    s.newrow("matched split straight from x (x = NOT c): cb = two inverters, ct = pass gate + inverter")
    s.mos('MN6', 'nmos', 'tm', 'x', 'vss', 'vss', p['t1_n'], why='complement path stage 1 (inverter); with the pass gate a fixed load on x')
    s.mos('MP6', 'pmos', 'tm', 'x', 'vdd', 'vdd', p['t1_p'], why='complement path stage 1')
    s.mos('MN7', 'nmos', 'cm', 'vdd', 'x', 'vss', p['tg_n'], why='true path stage 1: pass gate, delay matched to MN6/MP6')
    s.mos('MP7', 'pmos', 'cm', 'vss', 'x', 'vdd', p['tg_p'], why='pass gate, PMOS half')
    s.mos('MN8', 'nmos', 'cb', 'tm', 'vss', 'vss', p['o_n'], why='complement output: one NMOS and one PMOS gate in each of the two mux outputs, and wire')
    s.mos('MP8', 'pmos', 'cb', 'tm', 'vdd', 'vdd', p['o_p'], why='complement output')
    s.mos('MN9', 'nmos', 'ct', 'cm', 'vss', 'vss', p['o_n'], why='true output, same size and same load as MN8')
    s.mos('MP9', 'pmos', 'ct', 'cm', 'vdd', 'vdd', p['o_p'], why='true output')
    s.newrow("cross-coupled output aligner (weak)")
    s.mos('MN12', 'nmos', 'cb', 'ct', 'vss', 'vss', p['xc_n'], why='output aligner ct -> cb')
    s.mos('MP12', 'pmos', 'cb', 'ct', 'vdd', 'vdd', p['xc_p'], why='output aligner')
    s.mos('MN13', 'nmos', 'ct', 'cb', 'vss', 'vss', p['xc_n'], why='output aligner cb -> ct')
    s.mos('MP13', 'pmos', 'ct', 'cb', 'vdd', 'vdd', p['xc_p'], why='output aligner')
    s.newrow("estimated wire loads")
    s.cap('C1', 'ct', 'vss', '%gf' % p['wire_ph'], why='wire to the windows, until drawn')
    s.cap('C2', 'cb', 'vss', '%gf' % p['wire_ph'], why='wire to the windows, until drawn')
    s.write(C + 'trimph.sch')
    sym(C + 'trimph.sym', [(n, {'i': 'in', 'o': 'out', 'io': 'inout'}[k]) for k, n in pins], 'trimph')


def windows(s, d, out, tag):
    """Four clocked tri-state branches driving out directly (no output inverter): while
    W_k = c'_k AND NOT c'_(k+1) is open, branch k pulls out up when d_k = 0 and down when d_k = 1,
    so d_k is the inverted bit (static)."""
    p = P
    for k in range(4):
        k1 = (k + 1) % 4
        s.mos('MN%sa%d' % (tag, k), 'nmos', 'n%sa%d' % (tag, k), d[k], 'vss', 'vss', p['bd_n'], why='data at the rail side: static around its window, so its edge is early and hidden')
        s.mos('MN%sb%d' % (tag, k), 'nmos', 'n%sb%d' % (tag, k), 'cb%d' % k1, 'n%sa%d' % (tag, k), 'vss', p['b_n'], why='closes W_%d (c%d complement falls)' % (k, k1))
        s.mos('MN%sc%d' % (tag, k), 'nmos', out, 'ct%d' % k, 'n%sb%d' % (tag, k), 'vss', p['b_n'], why='opens W_%d (c%d true rises): at the output, the stack below is already discharged; 3-high stack into one predrv input + 20 fF' % (k, k))
        s.mos('MP%sa%d' % (tag, k), 'pmos', 'm%sa%d' % (tag, k), d[k], 'vdd', 'vdd', p['bd_p'], why='data at the rail side')
        s.mos('MP%sb%d' % (tag, k), 'pmos', 'm%sb%d' % (tag, k), 'ct%d' % k1, 'm%sa%d' % (tag, k), 'vdd', p['b_p'], why='closes W_%d (c%d true rises)' % (k, k1))
        s.mos('MP%sc%d' % (tag, k), 'pmos', out, 'cb%d' % k, 'm%sb%d' % (tag, k), 'vdd', p['b_p'], why='opens W_%d (c%d complement falls); P/N ratio set for equal rise and fall delays (mux_dcd_ps)' % (k, k))
    s.mos('MN%sk' % tag, 'nmos', out, 'enb', 'vss', 'vss', p['park_n'], why='en = 0: every branch off, this holds %s low' % out)


def mux(dqs=False):
    p = P
    if not dqs:
        s = Sch("mux4: quarter-rate 4:1 mux of main (q) and inverted post (p) bits through one set of trimmed phases. W_k = c'_k AND NOT c'_(k+1); out = OR(q_k W_k), outp = OR(NOT p_k W_k).")
        pins = [('i', n) for n in ['q3', 'q2', 'q1', 'q0', 'p3', 'p2', 'p1', 'p0', 'c0', 'c1', 'c2', 'c3']]
        pins += [('i', 't%d_%d' % (k, b)) for k in range(4) for b in range(5, -1, -1)]
        pins += [('i', 'en'), ('o', 'out'), ('o', 'outp'), ('io', 'vdd'), ('io', 'vss')]
    else:
        s = Sch("dqs_mux: the mux4 stack with fixed data 1,0,1,0 (W_0 and W_2 high) and trims tied to code 0, so DQS sees mux4's code-0 delay.")
        pins = [('i', 's0'), ('i', 's1'), ('i', 's2'), ('i', 's3'), ('i', 'en'), ('o', 'dqs_ser'), ('io', 'vdd'), ('io', 'vss')]
    s.ports(pins)
    s.note("Each window is a clocked tri-state branch straight onto the output: an NMOS stack (data, NOT c'_(k+1), c'_k) pulls it down, a PMOS")
    s.note("stack (data, c'_(k+1), NOT c'_k) pulls it up for a 0 (data = the inverted bit, static). Every output edge is a window opening, never a closing: the rise")
    s.note("starts on ct_k rising (NMOS), the fall on cb_k falling (PMOS), so the split's matched pair sets both edges alike.")
    s.note("ct_k loads one NMOS and one PMOS gate per output, and so does cb_k: equal loads on the split pair (F5).")
    s.note("Main and post windows take the same ct_k / cb_k nets, so out and outp move in lock (F6).")
    s.note("en = 0 parks every phase (ct low, cb high): every branch off, a weak NMOS holds out low.")
    s.newrow("trimmed phase buffers with matched true/complement split (cells/trimph.sch)")
    for k in range(4):
        if not dqs:
            s.inst('x%d' % k, 'trimph', TP, ['c%d' % k, 'en'] + ['t%d_%d' % (k, b) for b in range(5, -1, -1)] + ['ct%d' % k, 'cb%d' % k, 'vdd', 'vss'],
                   why='phase %d, trim t%d_5..t%d_0' % (k, k, k))
        else:
            s.inst('x%d' % k, 'trimph', TP, ['s%d' % k, 'en'] + ['vss'] * 6 + ['ct%d' % k, 'cb%d' % k, 'vdd', 'vss'],
                   why='phase s%d, trims tied low: mux4 code-0 load and delay' % k)
    s.newrow("static inverters: en (park) and the main bits (out takes NOT q_k; outp takes p_k as it is, so outp = OR(NOT p_k W_k))")
    s.mos('MNe', 'nmos', 'enb', 'en', 'vss', 'vss', p['pinv_n'], why='NOT en, static')
    s.mos('MPe', 'pmos', 'enb', 'en', 'vdd', 'vdd', p['pinv_p'], why='NOT en, static')
    if not dqs:
        for k in range(4):
            s.mos('MNi%d' % k, 'nmos', 'qb%d' % k, 'q%d' % k, 'vss', 'vss', p['pinv_n'], why='NOT q%d, static (no timing cost)' % k)
            s.mos('MPi%d' % k, 'pmos', 'qb%d' % k, 'q%d' % k, 'vdd', 'vdd', p['pinv_p'], why='NOT q%d, static' % k)
        s.newrow("main windows onto out")
        windows(s, ['qb0', 'qb1', 'qb2', 'qb3'], 'out', 'q')
        s.newrow("post windows onto outp: data p_k as it is, so outp serialises the inverted post bits")
        windows(s, ['p0', 'p1', 'p2', 'p3'], 'outp', 'p')
    else:
        s.newrow("DQS windows onto dqs_ser: inverted data 0,1,0,1 (bits 1,0,1,0)")
        windows(s, ['vss', 'vdd', 'vss', 'vdd'], 'dqs_ser', 'q')
        s.newrow("dummy post windows: same phase load as mux4")
        windows(s, ['vdd'] * 4, 'dmy', 'p')
    s.newrow("estimated wire loads")
    if not dqs:
        s.cap('C1', 'out', 'vss', '%gf' % p['wire_out'], why='wire to the predriver, until drawn')
        s.cap('C2', 'outp', 'vss', '%gf' % p['wire_out'], why='wire to the post predriver, until drawn')
    else:
        s.cap('C1', 'dqs_ser', 'vss', '%gf' % p['wire_out'], why='wire to the predriver, until drawn')
        s.cap('C2', 'dmy', 'vss', '%gf' % p['wire_out'], why='dummy post output load, as mux4 outp')
    s.write(C + ('dqs_mux.sch' if dqs else 'mux4.sch'))


def predrv():
    p = P
    s = Sch("predrv: din -> NAND2(din,en) -> DCD-trimmed inverter -> inverter -> output inverter -> dout (non-inverting), for 600 fF of slice inputs + 100 fF of wire.")
    pins = [('i', 'din'), ('i', 'dcd3'), ('i', 'dcd2'), ('i', 'dcd1'), ('i', 'dcd0'), ('i', 'en'), ('o', 'dout'), ('io', 'vdd'), ('io', 'vss')]
    s.ports(pins)
    s.note("Four stages at a fan-out of about 3 each (14 fF at din to 700 fF plus the output drains): fewer stages give slower edges, more add delay.")
    s.note("DCD trim at stage 2, by its rail conductance: the NMOS source vn reaches vss through a base footer and binary switches on")
    s.note("dcd[3:0] (on when 1), the PMOS source vp reaches vdd through a base header and binary switches on dcd[3:0] (on when 0).")
    s.note("A higher code strengthens the pull-down and weakens the pull-up of n2: dout falls earlier and rises later, rise-minus-fall")
    s.note("skew grows about 1.5 ps a code at tt (1.2 at ff_cold, 2.0 at ss_hot; span >= 16 ps at ff_cold needs >= 1.07); code 8 = no skew at tt. The switches are static, so")
    s.note("the trim puts no load on the signal nodes; each side's base is 20 to 22 units, so the 1/G curvature of the two sides cancels.")
    s.note("en = 0 holds n1 high, so dout is held low.")
    s.newrow("stage 1: NAND2 (din, en)")
    s.mos('MN1', 'nmos', 'n1', 'din', 'm1', 'vss', p['pn_n'], why='din input with MP1: 13 to 14 fF at din (limit 15 fF); N:P sets code 8 to no skew at tt')
    s.mos('MN2', 'nmos', 'm1', 'en', 'vss', 'vss', p['pn_e'], why='en at the bottom, static: 4 x MN1 so the stack costs little delay')
    s.mos('MP1', 'pmos', 'n1', 'din', 'vdd', 'vdd', p['pn_p'], why='din pull-up; the falling din edge sets dout fall')
    s.mos('MP2', 'pmos', 'n1', 'en', 'vdd', 'vdd', p['pn_pe'], why='en = 0 holds n1 high (static, minimum)')
    s.newrow("stage 2: inverter with DCD footer and header")
    s.mos('MN3', 'nmos', 'n2', 'n1', 'vn', 'vss', p['p2_n'], why='fan-out 2.7 from n1; source on the trimmed footer vn')
    s.mos('MP3', 'pmos', 'n2', 'n1', 'vp', 'vdd', p['p2_p'], why='source on the trimmed header vp')
    s.mos('MNB', 'nmos', 'vn', 'vdd', 'vss', 'vss', p['ft_n'], why='base footer, 20 switch units: sets the fall-side sensitivity (about 0.7 ps a unit at tt)')
    s.mos('MPB', 'pmos', 'vp', 'vss', 'vdd', 'vdd', p['ft_p'], ng=p['ft_ng'], why='base header, 22 switch units: rise-side sensitivity matched to the fall side (about 0.75 ps a unit at tt)')
    for i in range(4):
        s.mos('MNS%d' % i, 'nmos', 'vn', 'dcd%d' % i, 'vss', 'vss', p['fs_n'], m=2 ** i, why='footer switch of bit %d (%d units), on when dcd%d = 1' % (i, 2 ** i, i))
        s.mos('MPS%d' % i, 'pmos', 'vp', 'dcd%d' % i, 'vdd', 'vdd', p['fs_p'], m=2 ** i, why='header switch of bit %d (%d units), on when dcd%d = 0' % (i, 2 ** i, i))
    s.newrow("stages 3 and 4: taper to 700 fF")
    s.mos('MN5', 'nmos', 'n3', 'n2', 'vss', 'vss', p['p3_n'], ng=p['p3_ng'], why='fan-out about 3.5 to the output stage')
    s.mos('MP5', 'pmos', 'n3', 'n2', 'vdd', 'vdd', p['p3_p'], ng=p['p3_ng'], why='P/N 2 for equal edges')
    s.mos('MN6', 'nmos', 'dout', 'n3', 'vss', 'vss', p['p4_n'], ng=p['p4_ng'], why='700 fF with 20-80 % fall 51 ps at ss_hot (limit 60 ps)')
    s.mos('MP6', 'pmos', 'dout', 'n3', 'vdd', 'vdd', p['p4_p'], ng=p['p4_ng'], why='700 fF with 20-80 % rise 54 ps at ss_hot (limit 60 ps)')
    s.newrow("estimated wire loads")
    s.cap('C1', 'n3', 'vss', '%gf' % p['wire_pd'], why='wire to the output stage, until drawn')
    s.write(C + 'predrv.sch')


if __name__ == '__main__':
    trimph()
    mux()
    mux(dqs=True)
    predrv()
