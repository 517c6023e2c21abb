#!/usr/bin/env python3
"""Generates cells/odt60.sch: the 60 ohm on-die termination from the pad to VDDQ in rppd.

Run from anywhere: `python3 cells/gen/gen_odt.py [LEG_LENGTH_UM]` (default 3.44), then
`make netlist`. Measured by benches/rx.sp (odt_ohm): 59.9 / 66.3 / 54.2 ohm at tt / ss_hot /
ff_cold (untrimmed: the kit's rppd sheet resistance moves it).
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import res, cap, write  # noqa: E402

L = float(sys.argv[1]) if len(sys.argv) > 1 else 3.44
write('odt60', 'gen_odt.py', 'odt60: 60 ohm on-die termination, pad to VDDQ, rppd, untrimmed',
      [('pad', 'io'), ('vddq', 'io')],
      [res('R1', 'vddq', 'pad', '2e-6', f'{L}e-6', body='vddq', m=8,
           why=f'8 legs of w=2u l={L}u, 480 ohm each = 60 ohm; 2u wide so a leg carries 1.5 mA '
               f'at a 0.4 VDDQ pad (0.75 mA/um)'),
       cap('C1', 'pad', 'vddq', '2f', why='wire from the pad to the resistor bank, estimate')],
      notes=['Body terminal (substrate side of the rppd model) on vddq: the cell has no vss port '
             'and vddq is AC ground; a floating sub! net leaves no operating point.',
             'Untrimmed: follows the kit rppd sheet resistance, 234 / 260 / 286 ohm/sq at '
             'bcs / typ / wcs.'])
