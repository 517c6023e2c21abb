#!/usr/bin/env python3
"""Generates cells/sa_slicer.sch: StrongARM latch (evaluates on clk rising) plus a NAND SR latch.

Run from anywhere: `python3 cells/gen/gen_sa.py ['{"wn": "2u"}']` (an optional JSON dict
overrides sizes in P), then `make netlist`; benches/rx.sp (slicer_resolve_ps),
benches/rx_aperture.sp and benches/rx_offset.sp measure it.
"""
import json
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import mos, cap, write  # noqa: E402
P = dict(wpair='10u', ngpair=5, lpair='0.3u', wtail='8u', ngtail=4, wn='2u', ln='0.13u', wp='2u',
         wpre='1u', wsr_n='2u', wsr_p='2u', wsr_ph='0.5u')
if len(sys.argv) > 1: P.update(json.loads(sys.argv[1]))
d = []
d.append(mos('nmos', 'M0', 'tl', 'clk', 'vss', 'vss', P['wtail'], '0.13u', ng=P['ngtail'],
             why='clocked tail: sets the integration current; wide so the pair sees the edge at once'))
d.append(mos('nmos', 'M1', 'p1', 'inp', 'tl', 'vss', P['wpair'], P['lpair'], ng=P['ngpair'],
             why='input pair: W L = 3 um2, kit Avt 3.9 mV um per device, pair sigma 1.41 x 3.9 / sqrt 3 = 3.2 mV'))
d.append(mos('nmos', 'M2', 'p2', 'inn', 'tl', 'vss', P['wpair'], P['lpair'], ng=P['ngpair'], why='input pair, matched'))
d.append(mos('nmos', 'M3', 'outn', 'outp', 'p1', 'vss', P['wn'], P['ln'], why='latch NMOS: its offset is divided by the pair gain'))
d.append(mos('nmos', 'M4', 'outp', 'outn', 'p2', 'vss', P['wn'], P['ln'], why='latch NMOS'))
d.append(mos('pmos', 'M5', 'outn', 'outp', 'vdd', 'vdd', P['wp'], '0.13u', why='latch PMOS: regenerates the high side'))
d.append(mos('pmos', 'M6', 'outp', 'outn', 'vdd', 'vdd', P['wp'], '0.13u', why='latch PMOS'))
d.append(mos('pmos', 'M7', 'outn', 'clk', 'vdd', 'vdd', P['wpre'], '0.13u', why='precharge of the outputs while clk is low'))
d.append(mos('pmos', 'M8', 'outp', 'clk', 'vdd', 'vdd', P['wpre'], '0.13u', why='precharge'))
d.append(mos('pmos', 'M9', 'p1', 'clk', 'vdd', 'vdd', P['wpre'], '0.13u', why='precharge of the pair drains: no memory of the last decision'))
d.append(mos('pmos', 'M10', 'p2', 'clk', 'vdd', 'vdd', P['wpre'], '0.13u', why='precharge'))
# SR latch of two NANDs on the StrongARM outputs themselves (active low, both high in precharge =
# hold): q = NAND(outn, qb), qb = NAND(outp, q). One gate from outn falling to q rising, and no
# series PMOS (the first pass's NOR latch behind buffers took three gates with two series PMOS).
for o, a, b, n in (('q', 'outn', 'qb', 'A'), ('qb', 'outp', 'q', 'B')):
    d.append(mos('pmos', f'M{n}P1', o, a, 'vdd', 'vdd', P['wsr_p'], '0.13u', why='NAND: set pull-up, parallel PMOS, one device from the latch to q'))
    d.append(mos('pmos', f'M{n}P2', o, b, 'vdd', 'vdd', P['wsr_ph'], '0.13u', why='NAND: hold pull-up, small (it only keeps the state)'))
    d.append(mos('nmos', f'M{n}N1', f'x{o}', a, 'vss', 'vss', P['wsr_n'], '0.13u', why='NAND: series NMOS gated by the latch, at the bottom so its source sits on vss and its gate load does not depend on the held state'))
    d.append(mos('nmos', f'M{n}N2', o, b, f'x{o}', 'vss', P['wsr_n'], '0.13u', why='NAND: series NMOS of the hold input, on top'))
for n in ('outn', 'outp', 'q', 'qb'):
    d.append(cap(f'CW{n}', n, 'vss', '1f', why='wire estimate'))
write('sa_slicer', 'gen_sa.py', 'sa_slicer: StrongARM latch (evaluates on clk rising) plus NAND SR hold latch',
      [('inp', 'in'), ('inn', 'in'), ('clk', 'in'), ('q', 'out'), ('qb', 'out'), ('vdd', 'io'), ('vss', 'io')], d,
      notes=['q = 1 when inp > inn at the clk rise; held through precharge (clk low), when outp = outn = 1.'])
