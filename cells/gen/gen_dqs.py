#!/usr/bin/env python3
"""Generates cells/dqs_rx.sch: the DQS receiver (pad against Vref, CMOS dqs_t and dqs_c).

Run from anywhere: `python3 cells/gen/gen_dqs.py ['{"mt1": 12}']` (an optional JSON dict
overrides sizes in P), then `make netlist`; benches/rx.sp measures it.

Topology, all from one differential signal so that dqs_t and dqs_c share one path:
  stage 1  NMOS pair (pad, vref) into PMOS diodes on vddq, tail 12 x iref (the kit's PMOS carries
           about 50 uA/um at Vsg 0.8 V, hence the 20 um diodes).
  stage 2  two current-mode converters with swapped inputs (the symmetrical OTA's outputs): oa is
           pulled up by a copy of the pad side current and down, through an NMOS mirror, by a copy
           of the Vref side current; ob the other way round. oa rises with the pad, ob falls.
  stage 3  one inverter each (dqs_t from ob, dqs_c from oa; a stage costs about 55 ps at ss_hot)
           and a cross-coupled inverter pair between dqs_t and dqs_c that makes them cross
           together (the mirrored edge of a converter lags its direct edge).
en = 0: iref is shorted (the tail is off), the diodes carry nothing and every mirror is off, oa is
parked low and ob high: dqs_t = 0, dqs_c = 1; only leakage is left.
"""
import json
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import mos, cap, write  # noqa: E402

P = dict(wbias='4u', lbias='0.5u', mt1=12, wp1='16u', ngp1=4, lp1='0.13u', wd='20u', ngd=5, wnd='12u',
         wi2p='6u', wi2n='3u', wx2p='3u', wx2n='1.5u')
if len(sys.argv) > 1:
    P.update(json.loads(sys.argv[1]))

d = []
# ---- bias and enable
d.append(mos('nmos', 'MBD', 'iref', 'iref', 'vss', 'vss', P['wbias'], P['lbias'],
             why=f"bias diode for the bench 100 uA; {P['lbias']} long so the tail copies it within a "
                 f"few %, {P['wbias']} wide so the tail keeps saturation on a 0.3 V tail node"))
d.append(mos('nmos', 'MBS', 'iref', 'enb', 'vss', 'vss', '1u', '0.13u',
             why='en = 0: shorts the diode, the tail is off, the bench current goes to vss'))
d.append(mos('pmos', 'MEP', 'enb', 'en', 'vdd', 'vdd', '0.6u', '0.13u', why='enable inverter, minimum'))
d.append(mos('nmos', 'MEN', 'enb', 'en', 'vss', 'vss', '0.3u', '0.13u', why='enable inverter, minimum'))
# ---- stage 1: NMOS pair against Vref into PMOS diodes (low impedance, so no slow node)
d.append(mos('nmos', 'MT1', 'st', 'iref', 'vss', 'vss', P['wbias'], P['lbias'], m=P['mt1'],
             why=f"tail {P['mt1']} x 100 uA: the pair's current is what the mirrors hand on, so it "
                 f"sets the slew of oa and ob into their inverters"))
d.append(mos('nmos', 'M1P', 'xn', 'pad', 'st', 'vss', P['wp1'], P['lp1'], ng=P['ngp1'],
             why='input pair: fully steered by the +-0.34 V pad swing at ss_hot; short L for speed'))
d.append(mos('nmos', 'M1R', 'xp', 'vref', 'st', 'vss', P['wp1'], P['lp1'], ng=P['ngp1'],
             why='input pair, matched to M1P'))
d.append(mos('pmos', 'MDN', 'xn', 'xn', 'vddq', 'vddq', P['wd'], '0.13u', ng=P['ngd'],
             why='PMOS diode: carries the pad side current I1; mirrors copy it 1:1'))
d.append(mos('pmos', 'MDP', 'xp', 'xp', 'vddq', 'vddq', P['wd'], '0.13u', ng=P['ngd'],
             why='PMOS diode: carries the Vref side current I2; matched to MDN'))
# ---- stage 2: two current-mode converters with swapped inputs (symmetrical OTA outputs):
#      oa = I1 (up) - I2 (down through an NMOS mirror), ob = I2 (up) - I1 (down)
for s, up, dn, o, nd in (('A', 'xn', 'xp', 'oa', 'nda'), ('B', 'xp', 'xn', 'ob', 'ndb')):
    d.append(mos('pmos', f'MC{s}U', o, up, 'vddq', 'vddq', P['wd'], '0.13u', ng=P['ngd'],
                 why=f'1:1 copy of the diode on {up}: pulls {o} up with its side current'))
    d.append(mos('pmos', f'MC{s}F', nd, dn, 'vddq', 'vddq', P['wd'], '0.13u', ng=P['ngd'],
                 why=f'1:1 copy of the diode on {dn}: feeds the NMOS mirror that pulls {o} down'))
    d.append(mos('nmos', f'MC{s}D', nd, nd, 'vss', 'vss', P['wnd'], '0.13u',
                 why='NMOS diode of the pull-down mirror'))
    d.append(mos('nmos', f'MC{s}M', o, nd, 'vss', 'vss', P['wnd'], '0.13u',
                 why=f'1:1 mirror: pulls {o} down, so {o} switches where I1 = I2 (pad = vref)'))
# parking (en = 0) with matching dummies so that oa and ob carry equal loads
d.append(mos('nmos', 'MPA', 'oa', 'enb', 'vss', 'vss', '0.3u', '0.13u', why='en = 0 parks oa low (dqs_t = 0)'))
d.append(mos('pmos', 'MPAD', 'oa', 'vddq', 'vddq', 'vddq', '0.3u', '0.13u', why='dummy, off: matches MPB on ob'))
d.append(mos('pmos', 'MPB', 'ob', 'en', 'vddq', 'vddq', '0.3u', '0.13u', why='en = 0 parks ob high (dqs_c = 1)'))
d.append(mos('nmos', 'MPBD', 'ob', 'vss', 'vss', 'vss', '0.3u', '0.13u', why='dummy, off: matches MPA on oa'))
# ---- stage 3: one inverter each (every stage costs about 55 ps at ss_hot), dqs_t from ob and
#      dqs_c from oa, and a weak cross-coupled pair that makes the two outputs cross together
for o, out in (('ob', 'dqs_t'), ('oa', 'dqs_c')):
    t = out[-1]
    d.append(mos('pmos', f'MIP{t}', out, o, 'vdd', 'vdd', P['wi2p'], '0.13u',
                 why='output inverter: a slicer clock (about 20 fF) plus 20 fF of wire; P = 2 N for equal edges'))
    d.append(mos('nmos', f'MIN{t}', out, o, 'vss', 'vss', P['wi2n'], '0.13u', why='output inverter'))
for k, (a, b) in enumerate((('dqs_t', 'dqs_c'), ('dqs_c', 'dqs_t'))):
    why = 'cross-coupled inverter, half the output: dqs_t and dqs_c cross together'
    d.append(mos('pmos', f'MXP{k}', b, a, 'vdd', 'vdd', P['wx2p'], '0.13u', why=why))
    d.append(mos('nmos', f'MXN{k}', b, a, 'vss', 'vss', P['wx2n'], '0.13u', why=why))
for n in ('xp', 'xn', 'oa', 'ob'):
    d.append(cap(f'CW{n}', n, 'vss', '2f', why='wire estimate'))
write('dqs_rx', 'gen_dqs.py',
      'dqs_rx: DQS receiver, differential pre-amplifier against Vref, PMOS-gated converters, cross-coupled restore',
      [(p, 'in') for p in ('pad', 'vref', 'iref', 'en')] + [('dqs_t', 'out'), ('dqs_c', 'out')] +
      [(p, 'io') for p in ('vddq', 'vdd', 'vss')], d,
      notes=['Stage 1 (NMOS pair, rppd loads) on vddq; converters and restore on vdd (vdd = vddq at every corner).',
             'dqs_t and dqs_c come from one differential signal through identical converters and inverters.',
             'en = 0: bias off, every stage-2 PMOS off, oa parked low and ob high: dqs_t = 0, dqs_c = 1, no static current.'])
print('wrote cells/dqs_rx.sch')
