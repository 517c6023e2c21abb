#!/usr/bin/env python3
"""Generator of cells/sst_slice.sch, the 960 ohm unit slice of the 40 ohm SST DQ driver.

Run from anywhere:

    python3 cells/gen/gen_slice.py            # writes cells/sst_slice.sch (next to this folder)
    python3 cells/gen/gen_slice.py -o X.sch   # writes elsewhere (size sweeps)
    python3 cells/gen/gen_slice.py wtn=1.2    # overrides one size of SIZES (sweeps only)

then `make netlist` netlists it into build/netlist/sst_slice.spice. The schematic is generated:
edit the sizes here, never the .sch. Each device carries a text with the reason for its size.

Circuit (one weight unit; a weight-w segment is the cell instanced with m=w):
  data select   y = NOT (sel ? pin : din)  two identical tri-state inverters on one node, so the
                main (din) and post (pin) paths have the same gates, sizes and parity; pin
                arrives already inverted (the mux serialises NOT p_k), so the slice drives it
                as it is
  buffer        x = NOT y, sized for the gating inputs of the six fingers
  gating        per finger: PU gate = NAND2(x, en AND pu_k), PD gate = NOR2(x, NOT(en AND pd_k)),
                the last predriver stage, each scaled to its finger's switch
  fingers       base (42 units) + binary code fingers (1, 2, 4, 8, 16 units); a finger is a MOS
                switch at the rail in deep triode plus an rppd network to the pad; one unit = 16
                identical rppd cells in series, so finger ratios hold at every corner (F4)
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = os.path.join(HERE, '..', 'sst_slice.sch')

# ---- sizes in um (the reasons are written beside each device in the schematic)
SIZES = dict(
    wpsw=0.3, lpsw=0.13,     # PU switch, per unit: ~11 % of the finger drop (deep triode)
    wnsw=0.15, lnsw=0.13,    # PD switch, per unit: ~6 % of the finger drop
    lrpu=5.83, lrpd=6.18,    # rppd cell lengths (w = 0.5 um); 16 cells in series = one code unit
    wr=0.5,
    wgn=1.1, wgp=1.1,        # transmission gates of the data select: ~1.3 kohm into x
    gun=0.025, gup=0.02,     # NAND2 (PU gating) per finger unit: n stack, p
    gdn=0.012, gdp=0.03,     # NOR2 (PD gating) per finger unit: n, p stack
)
args = sys.argv[1:]
if '-o' in args:
    i = args.index('-o')
    OUT = args[i + 1]
    del args[i:i + 2]
for a in args:
    k, v = a.split('=')
    SIZES[k] = float(v)
S = SIZES

devs = []   # (kind, name, pins, params, comment)


def wq(w):
    """A finger width the kit accepts: >= 0.15 um, a multiple of 10 nm."""
    return max(0.15, round(w, 2))


# Every inner m stays 1: ngspice puts the instance multiplier of sst_slice (m = weight) in place
# of each inner m, so a multiple is written as w = k x finger width with ng = k.
def nm(name, d, g, s, b, w, l=0.13, ng=1, c=''):
    devs.append(('n', name, dict(D=d, G=g, S=s, B=b),
                 f'l={l}u w={round(w * ng, 3)}u ng={ng} m=1 model=sg13_lv_nmos spiceprefix=X', c))


def pm(name, d, g, s, b, w, l=0.13, ng=1, c=''):
    devs.append(('p', name, dict(D=d, G=g, S=s, B=b),
                 f'l={l}u w={round(w * ng, 3)}u ng={ng} m=1 model=sg13_lv_pmos spiceprefix=X', c))


def res(name, p, mnet, l, c=''):
    # body on vss: the rppd substrate terminal must be a real net
    devs.append(('r', name, dict(P=p, M=mnet),
                 f'w={S["wr"]}e-6 l={l}e-6 model=rppd body=vss spiceprefix=X b=0 m=1', c))


def cap(name, p, mnet, val, c=''):
    devs.append(('c', name, dict(p=p, m=mnet), f'm=1 value={val}', c))


def inv(n, a, y, wn, wp, c=''):
    nm('MN' + n, y, a, 'vss', 'vss', wn, c=c)
    pm('MP' + n, y, a, 'vdd', 'vdd', wp)


def nand2(n, a, b, y, wn, wp, c=''):
    nm('MN' + n + 'a', y, a, n + '_s', 'vss', wn, c=c)   # a: the data input, next to the output
    nm('MN' + n + 'b', n + '_s', b, 'vss', 'vss', wn)
    pm('MP' + n + 'a', y, a, 'vdd', 'vdd', wp)
    pm('MP' + n + 'b', y, b, 'vdd', 'vdd', wp)


def nor2(n, a, b, y, wn, wp, c=''):
    nm('MN' + n + 'a', y, a, 'vss', 'vss', wn, c=c)
    nm('MN' + n + 'b', y, b, 'vss', 'vss', wn)
    pm('MP' + n + 'a', y, a, n + '_s', 'vdd', wp)        # a: the data input, next to the output
    pm('MP' + n + 'b', n + '_s', b, 'vdd', 'vdd', wp)


def tg(n, a, y, on, onb, wn, wp, c=''):
    nm('MN' + n, y, on, a, 'vss', wn, c=c)
    pm('MP' + n, y, onb, a, 'vdd', wp)


# ---- static controls: sel, en and the code words (settle before use, minimum size)
# sel is buffered twice, so both gates of every data TG are driven locally by equal
# inverters with equal decoupling (the x swing kicks them through the TG overlap capacitance)
inv('sel', 'sel', 'seln', 0.3, 0.6, c='static: TG control, both phases from equal inverters')
inv('selp', 'seln', 'selp', 0.3, 0.6, c='static: the true TG control, equal to MNsel')
for dn in ('seln', 'selp'):
    nm('MC' + dn + 'n', 'vss', dn, 'vss', 'vss', 0.5, c='decoupling of a TG control: holds it against the x kick')
    pm('MC' + dn + 'p', 'vdd', dn, 'vdd', 'vdd', 0.5)
inv('en', 'en', 'enb', 0.15, 0.3, c='static: minimum size')
for k in range(5):
    nand2(f'eu{k}', 'en', f'pu{k}', f'eun{k}', 0.3, 0.3, c='static: en AND pu_k, minimum size')
    inv(f'eu{k}', f'eun{k}', f'epu{k}', 0.15, 0.3)
    nand2(f'ed{k}', 'en', f'pd{k}', f'epdn{k}', 0.3, 0.3, c='static: NOT(en AND pd_k), minimum size')

# ---- finger units and their gating sizes (n, p widths of the NAND2 and of the NOR2)
units = {0: 1, 1: 2, 2: 4, 3: 8, 4: 16, 'b': 42}
gsz = {k: (wq(S['gun'] * u), wq(S['gup'] * u), wq(S['gdn'] * u), wq(S['gdp'] * u)) for k, u in units.items()}
# x drives one n and one p gate of each NAND2 and of each NOR2
S['cdn'] = round(sum(v[0] + v[2] for v in gsz.values()), 2)
S['cdp'] = round(sum(v[1] + v[3] for v in gsz.values()), 2)
S['cx'] = 1.6 * (S['cdn'] + S['cdp']) + 3          # ~1.6 fF/um of gate + 3 fF of wire
S['tgr'] = 1 / (S['wgn'] / 2.0e3 + S['wgp'] / 5.0e3)  # ~2 kohm um (n), ~5 kohm um (p) in triode

# ---- data select: two identical transmission gates onto x (main: din when sel = 0, post: pin
# when sel = 1), so x = sel ? pin : din with no inversion and no active stage: the per-finger
# NAND2/NOR2 is the only gate between the slice input and the switches (FO4 here is ~65 ps at
# tt, so a buffer chain in the slice cannot meet 100 ps; the tapered chain is the predriver).
# The unselected input sees a dummy load through a third, identical gate, so din and pin each
# present the same charge whatever sel is and the out/outp predrivers stay matched (F6).
tg('ta', 'din', 'x', 'seln', 'selp', S['wgn'], S['wgp'],
   c=f'main TG, on when sel = 0: ~{S["tgr"]:.0f} ohm into the ~{S["cx"]:.0f} fF of gating inputs (~{S["tgr"] * S["cx"] * 1e-3:.0f} ps RC)')
tg('tb', 'pin', 'x', 'selp', 'seln', S['wgn'], S['wgp'],
   c='post TG, on when sel = 1: the same devices as ta, so both paths match (F6)')
tg('tda', 'din', 'xda', 'selp', 'seln', S['wgn'], S['wgp'],
   c='dummy TG: din sees the x load also when sel = 1')
tg('tdb', 'pin', 'xdb', 'seln', 'selp', S['wgn'], S['wgp'],
   c='dummy TG: pin sees the x load also when sel = 0')
for dn in ('xda', 'xdb'):
    nm('MC' + dn + 'n', 'vss', dn, 'vss', 'vss', S['cdn'],
       c='dummy load: MOS gate area equal to the n gates of the fingers\' gating inputs on x')
    pm('MC' + dn + 'p', 'vdd', dn, 'vdd', 'vdd', S['cdp'],
       c='dummy load: equal to their p gates')
    cap('Cw' + dn, dn, 'vss', '3f', 'dummy of the x wire')

# ---- fingers


def chain(prefix, top, bot, ncells, l, c):
    nets = [top] + [f'{prefix}_{i}' for i in range(1, ncells)] + [bot]
    for i in range(ncells):
        res(f'R{prefix}{i}', nets[i], nets[i + 1], l, c if i == 0 else '')


for k in [0, 1, 2, 3, 4, 'b']:
    u = units[k]
    gpu, gpd = f'gpu{k}', f'gpd{k}'
    cu = 'en' if k == 'b' else f'epu{k}'
    cd = 'enb' if k == 'b' else f'epdn{k}'
    nand2(f'gu{k}', 'x', cu, gpu, gsz[k][0], gsz[k][1],
          c=f'PU gate {k}: x AND code AND en, last stage; scaled to its {u * S["wpsw"]:.2f} um PMOS switch (fanout ~4)')
    nor2(f'gd{k}', 'x', cd, gpd, gsz[k][2], gsz[k][3],
         c=f'PD gate {k}: NOT x AND code AND en; p stack sized so the PD turns on as fast as the PU')
    pm(f'MSU{k}', f'su{k}', gpu, 'vddq', 'vddq', S['wpsw'], S['lpsw'], u,
       c=f'PU switch: {u} unit(s) of {S["wpsw"]} um, ~11 % of the finger drop (deep triode)')
    nm(f'MSD{k}', f'sd{k}', gpd, 'vss', 'vss', S['wnsw'], S['lnsw'], u,
       c=f'PD switch: {u} unit(s) of {S["wnsw"]} um, ~6 % of the finger drop')
    if k == 'b':
        # 42 units = 32 (2 cells in parallel) + 8 (2 in series) + 2 (8 in series)
        res('Rub32a', f'su{k}', 'pad', S['lrpu'], c='base PU: 32 units = 2 cells in parallel')
        res('Rub32b', f'su{k}', 'pad', S['lrpu'])
        chain('ub8', f'su{k}', 'pad', 2, S['lrpu'], 'base PU: 8 units = 2 cells in series')
        chain('ub2', f'su{k}', 'pad', 8, S['lrpu'], 'base PU: 2 units = 8 cells in series')
        res('Rdb32a', 'pad', f'sd{k}', S['lrpd'], c='base PD: 32 units = 2 cells in parallel')
        res('Rdb32b', 'pad', f'sd{k}', S['lrpd'])
        chain('db8', 'pad', f'sd{k}', 2, S['lrpd'], 'base PD: 8 units')
        chain('db2', 'pad', f'sd{k}', 8, S['lrpd'], 'base PD: 2 units')
    else:
        n = 16 // u
        chain(f'u{k}', f'su{k}', 'pad', n, S['lrpu'], f'PU code {k}: {u} unit(s) = {n} cell(s) in series')
        chain(f'd{k}', 'pad', f'sd{k}', n, S['lrpd'], f'PD code {k}: {u} unit(s) = {n} cell(s) in series')

# ---- estimated wire loads until drawn
cap('Cwx', 'x', 'vss', '3f', 'wire: x to the 12 gating gates')
cap('Cwp', 'pad', 'vss', '2f', 'wire: fingers to the pad bus (per unit weight)')

# ---- the schematic; the port order is the .subckt order of the lane interface
ports = [('ipin', 'din'), ('ipin', 'pin'), ('ipin', 'sel')] + \
        [('ipin', f'pu{k}') for k in (4, 3, 2, 1, 0)] + [('ipin', f'pd{k}') for k in (4, 3, 2, 1, 0)] + \
        [('ipin', 'en'), ('iopin', 'pad'), ('iopin', 'vdd'), ('iopin', 'vddq'), ('iopin', 'vss')]
out = ['v {xschem version=3.4.6 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
       'T {GENERATED by cells/gen/gen_slice.py (do not edit by hand): change the sizes there and rerun it.} 0 -300 0 0 0.4 0.4 {}',
       'T {sst_slice: one 960 ohm unit of the 40 ohm SST driver (weight w = instance m=w).} 0 -260 0 0 0.5 0.5 {}',
       'T {PU and PD: base finger (42 units) + binary code fingers 1,2,4,8,16 units; each finger = MOS switch at the rail in deep triode + rppd to the pad.} 0 -220 0 0 0.3 0.3 {}',
       'T {One unit = 16 identical rppd cells in series, so finger ratios hold at every corner. Code 16 = 58 units = 960 ohm: code 0 -27.6 %, code 31 +25.9 %, step <= 1/42 = 2.4 %.} 0 -190 0 0 0.3 0.3 {}',
       'T {Data: y = NOT(sel ? pin : din) from two identical tri-state inverters (pin arrives inverted: the mux serialises NOT p), x = NOT y; each finger gate is one NAND2/NOR2 from x (code AND data AND en), the last predriver stage; en = 0 opens every finger.} 0 -160 0 0 0.3 0.3 {}']
for i, (t, n) in enumerate(ports):
    out.append(f'C {{devices/{t}.sym}} -400 {i * 40} 0 0 {{name=p{i} lab={n}}}')
nlab = 0


def labpin(x, y, net):
    global nlab
    nlab += 1
    out.append(f'C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{nlab} lab={net}}}')


ncol = 12
for i, (kind, name, pins, par, com) in enumerate(devs):
    x = (i % ncol) * 260
    y = (i // ncol) * 140
    if kind in 'np':
        sym = 'sg13g2_pr/sg13_lv_nmos.sym' if kind == 'n' else 'sg13g2_pr/sg13_lv_pmos.sym'
        out.append(f'C {{{sym}}} {x} {y} 0 0 {{name={name} {par}}}')
        dy = -30 if kind == 'n' else 30      # D pin: (20,-30) on the nmos symbol, (20,30) on the pmos
        labpin(x + 20, y + dy, pins['D'])
        labpin(x - 20, y, pins['G'])
        labpin(x + 20, y - dy, pins['S'])
        labpin(x + 20, y, pins['B'])
    elif kind == 'r':
        out.append(f'C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} {par}}}')
        labpin(x, y - 30, pins['P'])
        labpin(x, y + 30, pins['M'])
    else:
        out.append(f'C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} {par}}}')
        labpin(x, y - 30, pins['p'])
        labpin(x, y + 30, pins['m'])
    if com:
        out.append(f'T {{{name}: {com}}} {x + 40} {y - 60} 0 0 0.15 0.15 {{}}')
with open(OUT, 'w') as f:
    f.write('\n'.join(out) + '\n')
print(f'{os.path.relpath(OUT)}: {len(devs)} devices')
