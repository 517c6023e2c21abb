* phase_dly, behavioural view: four matched delays c_k -> c_ko, common binary code dly4..dly0.
* delay = t0 + ts x code, t0 = 125 ps and ts = 7 ps (the transistor view at tt, benches/dly.sp:
* 125 ps at code 0, 227 ps more at code 31). Each phase: a base buffer (99 ps, plus 11 ps of gates
* and 15 ps to the output ramp's mid-point), then five sections that
* either pass the phase or a copy delayed by 7, 14, 28, 56, 112 ps (bit 0..4).
.subckt phase_dly c0 c1 c2 c3 dly4 dly3 dly2 dly1 dly0 c0o c1o c2o c3o vdd vss
.model pd_adc adc_bridge (in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model pd_dac dac_bridge (out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model pd_base d_buffer (rise_delay=99p fall_delay=99p)
.model pd_d0 d_buffer (rise_delay=7p fall_delay=7p)
.model pd_d1 d_buffer (rise_delay=14p fall_delay=14p)
.model pd_d2 d_buffer (rise_delay=28p fall_delay=28p)
.model pd_d3 d_buffer (rise_delay=56p fall_delay=56p)
.model pd_d4 d_buffer (rise_delay=112p fall_delay=112p)
.model pd_and d_and (rise_delay=1p fall_delay=1p)
.model pd_or d_or (rise_delay=1p fall_delay=1p)
Bn0 n0 0 v = (v(c0)-v(vss))/(v(vdd)-v(vss))
Bn1 n1 0 v = (v(c1)-v(vss))/(v(vdd)-v(vss))
Bn2 n2 0 v = (v(c2)-v(vss))/(v(vdd)-v(vss))
Bn3 n3 0 v = (v(c3)-v(vss))/(v(vdd)-v(vss))
Bk0 k0 0 v = (v(dly0)-v(vss))/(v(vdd)-v(vss))
Bk1 k1 0 v = (v(dly1)-v(vss))/(v(vdd)-v(vss))
Bk2 k2 0 v = (v(dly2)-v(vss))/(v(vdd)-v(vss))
Bk3 k3 0 v = (v(dly3)-v(vss))/(v(vdd)-v(vss))
Bk4 k4 0 v = (v(dly4)-v(vss))/(v(vdd)-v(vss))
Aadc [n0 n1 n2 n3 k0 k1 k2 k3 k4] [dc0 dc1 dc2 dc3 dk0 dk1 dk2 dk3 dk4] pd_adc
Xp0 dc0 dk4 dk3 dk2 dk1 dk0 do0 phase_dly_cell
Xp1 dc1 dk4 dk3 dk2 dk1 dk0 do1 phase_dly_cell
Xp2 dc2 dk4 dk3 dk2 dk1 dk0 do2 phase_dly_cell
Xp3 dc3 dk4 dk3 dk2 dk1 dk0 do3 phase_dly_cell
Adac [do0 do1 do2 do3] [o0 o1 o2 o3] pd_dac
Bo0 c0o vss v = (v(vdd)-v(vss))*v(o0)
Bo1 c1o vss v = (v(vdd)-v(vss))*v(o1)
Bo2 c2o vss v = (v(vdd)-v(vss))*v(o2)
Bo3 c3o vss v = (v(vdd)-v(vss))*v(o3)
* one delay cell (digital nets): section k = k_bit ? delayed : straight
.subckt phase_dly_cell i k4 k3 k2 k1 k0 o
Ab  i  s0 pd_base
Ad0 s0 e0 pd_d0
Aa0 [e0 k0] x0 pd_and
Ab0 [s0 ~k0] y0 pd_and
Ao0 [x0 y0] s1 pd_or
Ad1 s1 e1 pd_d1
Aa1 [e1 k1] x1 pd_and
Ab1 [s1 ~k1] y1 pd_and
Ao1 [x1 y1] s2 pd_or
Ad2 s2 e2 pd_d2
Aa2 [e2 k2] x2 pd_and
Ab2 [s2 ~k2] y2 pd_and
Ao2 [x2 y2] s3 pd_or
Ad3 s3 e3 pd_d3
Aa3 [e3 k3] x3 pd_and
Ab3 [s3 ~k3] y3 pd_and
Ao3 [x3 y3] s4 pd_or
Ad4 s4 e4 pd_d4
Aa4 [e4 k4] x4 pd_and
Ab4 [s4 ~k4] y4 pd_and
Ao4 [x4 y4] o pd_or
.ends phase_dly_cell
.ends phase_dly
