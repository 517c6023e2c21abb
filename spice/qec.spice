* one replica: mux4 (post data low) -> predrv_rep -> pform, out to psdl pa or pb
.subckt qec_rep q3 q2 q1 q0 c0 c1 c2 c3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ dcd4 dcd3 dcd2 dcd1 dcd0 en pf vdd vss
xm q3 q2 q1 q0 vss vss vss vss c0 c1 c2 c3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 en o op vdd vss mux4
* outp: predrv's din pair as dummy gates, as out sees it
xp vdd op vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 m=1
xn vss op vss vss sg13_lv_nmos w=2.35u l=0.13u ng=1 m=1
xr o dcd4 dcd3 dcd2 dcd1 dcd0 en d vdd vss predrv_rep
* one of sst_drv's 24 slice inputs (codes 16/16, pad local, VDDQ from vdd)
xs d vss vss vdd vss vss vss vss vdd vss vss vss vss en sp vdd vdd vss sst_slice
xf d en pf vdd vss pform
.ends qec_rep

* one replica as the phases see it in mission mode (en 0): each trimph input pair of the drawn
* mux4 as extracted (its NAND held high by en, so x is taken as VDD; the foot off), and its c0..c3
* wires; the rest of mux4, predrv_rep, the slice input, pform and psdl_sel3 sit on static nodes;
* taken from layout/mux4.tcl's extraction: redone with any redraw of mux4's trimph inputs
.subckt qec_rep_in c0 c1 c2 c3 en vdd vss
* c0: mux4 X149 X82, foot X286 X195
xp0 vdd c0 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p pd=12.68u as=2.04p ps=12.68u pre_layout=0
xn0 vdd c0 ne0 vss sg13_lv_nmos w=3.5u l=0.13u ad=1.19p pd=7.68u as=1.19p ps=7.68u pre_layout=0
xf0 ne0 en vss vss sg13_lv_nmos w=7u l=0.13u ad=2.38p pd=14.68u as=1.33p ps=7.38u pre_layout=0
xg0 vss en ne0 vss sg13_lv_nmos w=7u l=0.13u ad=1.33p pd=7.38u as=2.38p ps=14.68u pre_layout=0
* c1: mux4 X254 X185, foot X282 X186
xp1 vdd c1 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p pd=12.68u as=2.04p ps=12.68u pre_layout=0
xn1 vdd c1 ne1 vss sg13_lv_nmos w=3.5u l=0.13u ad=1.19p pd=7.68u as=1.19p ps=7.68u pre_layout=0
xf1 ne1 en vss vss sg13_lv_nmos w=7u l=0.13u ad=2.38p pd=14.68u as=1.33p ps=7.38u pre_layout=0
xg1 vss en ne1 vss sg13_lv_nmos w=7u l=0.13u ad=1.33p pd=7.38u as=2.38p ps=14.68u pre_layout=0
* c2: mux4 X125 X205, foot X5 X209
xp2 vdd c2 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p pd=12.68u as=2.04p ps=12.68u pre_layout=0
xn2 vdd c2 ne2 vss sg13_lv_nmos w=3.5u l=0.13u ad=1.19p pd=7.68u as=1.19p ps=7.68u pre_layout=0
xf2 ne2 en vss vss sg13_lv_nmos w=7u l=0.13u ad=2.38p pd=14.68u as=1.33p ps=7.38u pre_layout=0
xg2 vss en ne2 vss sg13_lv_nmos w=7u l=0.13u ad=1.33p pd=7.38u as=2.38p ps=14.68u pre_layout=0
* c3: mux4 X33 X95, foot X10 X217
xp3 vdd c3 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=2.04p pd=12.68u as=2.04p ps=12.68u pre_layout=0
xn3 vdd c3 ne3 vss sg13_lv_nmos w=3.5u l=0.13u ad=1.19p pd=7.68u as=1.19p ps=7.68u pre_layout=0
xf3 ne3 en vss vss sg13_lv_nmos w=7u l=0.13u ad=2.38p pd=14.68u as=1.33p ps=7.38u pre_layout=0
xg3 vss en ne3 vss sg13_lv_nmos w=7u l=0.13u ad=1.33p pd=7.38u as=2.38p ps=14.68u pre_layout=0
* wires (extraction: 1.65 1.59 1.55 1.65 fF)
cw0 c0 vss 1.65f
cw1 c1 vss 1.59f
cw2 c2 vss 1.55f
cw3 c3 vss 1.65f
.ends qec_rep_in

* psdl's pm input as pad_mon's out meets it: 20 fF of route into psdl_sel3 (pa and pb low; s1 = 1,
* s0 = 0 selects pm, as when the DCD loop reads it; s1 = 0 in mission) and the 2 / 1 um inverter
* behind it; the rest of psdl sits behind that static node
.subckt psdl_pm pm s1 vdd vss
cw pm vss 20f
xs vss vss pm s1 vss y vdd vss psdl_sel3
xp mb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xn mb y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends psdl_pm
