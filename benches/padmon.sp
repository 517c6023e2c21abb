padmon: pad_mon on the DQ pad at both swaps, its delay, rise/fall difference and residual
* The pad as the spread deck drives it: a kit-device data driver with mux4 out's edge (mdrv,
* as benches/drv_tran.sp) into predrv at dcd 16, sst_drv at ffe 0 (24 equal slices, one
* instance of m = 24) at ZQ codes 16, 250 fF and 60 ohm to VDDQ. Vref = 0.70 VDDQ. pad_mon's out
* into psdl_sel's first level (psdl's input stage) behind 20 fF of route.
* One transient, 500 ps bits; the same 26 bits at swap 0 from 0.3 ns and at swap 1 from 14.3 ns
* (swap switches at 13.6 ns, data held at 1):
*   bits 0-11   101010101010  edges 6-11 timed (three periods after the segment's start)
*   bits 12-25  00010001110111  isolated 1 (bit 15), isolated 0 (bit 22)
* data falls at 26.8 ns, en at 27.5 ns; the off current is read from 30.5 to 31.5 ns.
* Figures:
*   padmon_delay_ps       pad mid-level to out 50 %, the slowest edge (1010 and isolated)
*   padmon_rf_s0_ps       swap 0: out rise delay less out fall delay, mean over the 1010 edges
*   padmon_rf_s1_ps       swap 1: the same (out rises on the pad's fall)
*   padmon_rf_ps          the larger size of the two
*   padmon_isi_ps         largest |isolated-bit delay - 1010 delay|, same edge and swap
*   padmon_settle_ps      pad mid-level to out within 10 % of its rail, the slowest edge
*   padmon_residual_ps    |e1 - e0| / 2, worse of the isolated bits and 1010; e1 (e0): the
*                         width of a pad 1 (0) as out reads it, averaged over the two swaps,
*                         less its width at Vref: the DCD part the loop keeps from pad_mon
*   padmon_swap_rc_ps     pad at Vref to the pair's inputs crossing (a = b), the slowest edge:
*                         the delay into the inputs (dividers and swap switches); a and b sit
*                         at the divided levels, so a alone never reaches Vref
*   padmon_cpad_ff        charge into pad_mon's pad pin over a settled pad edge / the swing,
*                         the largest of the four edges (rise, fall; swap 0, 1)
*   padmon_off_current_ua current from vdd, pad and vref into pad_mon at en = 0, 3 to 4 ns after
*                         en falls
*   padmon_off_out_v      out at en = 0
.param zq_pu=16 zq_pd=16
.include $ROOT/spice/sst_drv.spice
vdd  vdd  0 {vdd}
vq   vddq 0 {vddq}
vss  vss  0 0
vdm  vdd  vdm 0
vr   vref 0 {0.7*vddq}
vu4 pu4 0 {vdd*(floor(zq_pu/16))}
vu3 pu3 0 {vdd*(floor(zq_pu/8) - 2*floor(zq_pu/16))}
vu2 pu2 0 {vdd*(floor(zq_pu/4) - 2*floor(zq_pu/8))}
vu1 pu1 0 {vdd*(floor(zq_pu/2) - 2*floor(zq_pu/4))}
vu0 pu0 0 {vdd*(floor(zq_pu/1) - 2*floor(zq_pu/2))}
vd4 pd4 0 {vdd*(floor(zq_pd/16))}
vd3 pd3 0 {vdd*(floor(zq_pd/8) - 2*floor(zq_pd/16))}
vd2 pd2 0 {vdd*(floor(zq_pd/4) - 2*floor(zq_pd/8))}
vd1 pd1 0 {vdd*(floor(zq_pd/2) - 2*floor(zq_pd/4))}
vd0 pd0 0 {vdd*(floor(zq_pd/1) - 2*floor(zq_pd/2))}
vdrv en  0 {vdd}
* mux4 out's edge into one predrv input (benches/drv_tran.sp)
.subckt mdrv a y vdd vss
XMN1 m a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP1 m a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN2 y m vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
XMP2 y m vdd vdd sg13_lv_pmos w=0.43u l=0.13u ng=1 m=1
.ends mdrv
* logic flops for swap and en (dffr's output stage)
.subckt ddrv a y vdd vss
XMN1 n a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP1 n a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN2 y n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP2 y n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ends ddrv
vs  sd 0 pwl(0n 0 0.3n 0 0.33n {vdd} 0.8n {vdd} 0.83n 0 1.3n 0 1.33n {vdd} 1.8n {vdd} 1.83n 0
+ 2.3n 0 2.33n {vdd} 2.8n {vdd} 2.83n 0 3.3n 0 3.33n {vdd} 3.8n {vdd} 3.83n 0 4.3n 0 4.33n {vdd}
+ 4.8n {vdd} 4.83n 0 5.3n 0 5.33n {vdd} 5.8n {vdd} 5.83n 0 7.8n 0 7.83n {vdd} 8.3n {vdd} 8.33n 0
+ 9.8n 0 9.83n {vdd} 11.3n {vdd} 11.33n 0 11.8n 0 11.83n {vdd} 14.8n {vdd} 14.83n 0 15.3n 0
+ 15.33n {vdd} 15.8n {vdd} 15.83n 0 16.3n 0 16.33n {vdd} 16.8n {vdd} 16.83n 0 17.3n 0 17.33n {vdd}
+ 17.8n {vdd} 17.83n 0 18.3n 0 18.33n {vdd} 18.8n {vdd} 18.83n 0 19.3n 0 19.33n {vdd} 19.8n {vdd}
+ 19.83n 0 21.8n 0 21.83n {vdd} 22.3n {vdd} 22.33n 0 23.8n 0 23.83n {vdd} 25.3n {vdd} 25.33n 0
+ 25.8n 0 25.83n {vdd} 26.8n {vdd} 26.83n 0)
xmd sd md vdd vss mdrv
xpd md vdd vss vss vss vss en din vdd vss predrv
xdrv din vss vss pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice m=24
cpad pad 0 250f
rt   pad vddq 60
* pad_mon behind 0 V sources: its pad and vref currents
vpi  pad  pmi 0
vri  vref pmr 0
vsw  sws 0 pwl(0 0 13.6n 0 13.63n {vdd})
xsw  sws swap vdd vss ddrv
ven  ens 0 pwl(0 {vdd} 27.5n {vdd} 27.53n 0)
xen  ens pen vdd vss ddrv
xpm  pmi pmr swap pen out vdm vss pad_mon
* psdl's input stage for pm: psdl_sel's first level on out (na = NAND(a, sb), sb high: out
* drives MPA1 1 um and MNA2 1.25 um, as cells/psdl_sel.sch draws them) behind 20 fF of route
.subckt pmload a na vdd vss
XMPA1 na a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMPA2 na vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMNA1 na vdd n1 vss sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMNA2 n1 a vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
cna na vss 4f
.ends pmload
cwo  out 0 20f
xsel out sel vdd vss pmload
.option klu
.tran 2p 31.5n 0 5p
.control
run
rusage traniter
meas tran vs find v(vdd) at=1n
meas tran vqs find v(vddq) at=1n
let vh = vs/2
let v90 = 0.9*vs
let v10 = 0.1*vs
let vrf = 0.7*vqs
echo "padmon_vref_v = $&vrf"
* swap 0: pad levels late in bits 17 (0) and 20 (1); each timed edge k (source at 0.3 ns
* + k x 500 ps, the pad about 0.55 ns later): pad at mid level (pm) and at Vref (pv), the
* inputs crossing, a = b (av, bv), out at 50 % (oc) and within 10 % of its rail (os), each in the direction the
* swap sets (out rises with the pad at swap 0, falls with it at swap 1)
meas tran lo0 find v(pad) at=9.775n
meas tran hi0 find v(pad) at=11.275n
let md0 = (lo0 + hi0)/2
meas tran pm0_6 when v(pad)=$&md0 cross=1 td=3.6n
meas tran pv0_6 when v(pad)=$&vrf cross=1 td=3.6n
let tq = pv0_6 - 20p
meas tran av0_6 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc0_6 when v(out)=$&vh rise=1 td=$&tq
meas tran os0_6 when v(out)=$&v90 rise=1 td=$&tq
meas tran pm0_7 when v(pad)=$&md0 cross=1 td=4.1n
meas tran pv0_7 when v(pad)=$&vrf cross=1 td=4.1n
let tq = pv0_7 - 20p
meas tran av0_7 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc0_7 when v(out)=$&vh fall=1 td=$&tq
meas tran os0_7 when v(out)=$&v10 fall=1 td=$&tq
meas tran pm0_8 when v(pad)=$&md0 cross=1 td=4.6n
meas tran pv0_8 when v(pad)=$&vrf cross=1 td=4.6n
let tq = pv0_8 - 20p
meas tran av0_8 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc0_8 when v(out)=$&vh rise=1 td=$&tq
meas tran os0_8 when v(out)=$&v90 rise=1 td=$&tq
meas tran pm0_9 when v(pad)=$&md0 cross=1 td=5.1n
meas tran pv0_9 when v(pad)=$&vrf cross=1 td=5.1n
let tq = pv0_9 - 20p
meas tran av0_9 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc0_9 when v(out)=$&vh fall=1 td=$&tq
meas tran os0_9 when v(out)=$&v10 fall=1 td=$&tq
meas tran pm0_10 when v(pad)=$&md0 cross=1 td=5.6n
meas tran pv0_10 when v(pad)=$&vrf cross=1 td=5.6n
let tq = pv0_10 - 20p
meas tran av0_10 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc0_10 when v(out)=$&vh rise=1 td=$&tq
meas tran os0_10 when v(out)=$&v90 rise=1 td=$&tq
meas tran pm0_11 when v(pad)=$&md0 cross=1 td=6.1n
meas tran pv0_11 when v(pad)=$&vrf cross=1 td=6.1n
let tq = pv0_11 - 20p
meas tran av0_11 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc0_11 when v(out)=$&vh fall=1 td=$&tq
meas tran os0_11 when v(out)=$&v10 fall=1 td=$&tq
meas tran pm0_15 when v(pad)=$&md0 cross=1 td=8.1n
meas tran pv0_15 when v(pad)=$&vrf cross=1 td=8.1n
let tq = pv0_15 - 20p
meas tran av0_15 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc0_15 when v(out)=$&vh rise=1 td=$&tq
meas tran os0_15 when v(out)=$&v90 rise=1 td=$&tq
meas tran pm0_16 when v(pad)=$&md0 cross=1 td=8.6n
meas tran pv0_16 when v(pad)=$&vrf cross=1 td=8.6n
let tq = pv0_16 - 20p
meas tran av0_16 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc0_16 when v(out)=$&vh fall=1 td=$&tq
meas tran os0_16 when v(out)=$&v10 fall=1 td=$&tq
meas tran pm0_22 when v(pad)=$&md0 cross=1 td=11.6n
meas tran pv0_22 when v(pad)=$&vrf cross=1 td=11.6n
let tq = pv0_22 - 20p
meas tran av0_22 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc0_22 when v(out)=$&vh fall=1 td=$&tq
meas tran os0_22 when v(out)=$&v10 fall=1 td=$&tq
meas tran pm0_23 when v(pad)=$&md0 cross=1 td=12.1n
meas tran pv0_23 when v(pad)=$&vrf cross=1 td=12.1n
let tq = pv0_23 - 20p
meas tran av0_23 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc0_23 when v(out)=$&vh rise=1 td=$&tq
meas tran os0_23 when v(out)=$&v90 rise=1 td=$&tq
* swap 1: pad levels late in bits 17 (0) and 20 (1); each timed edge k (source at 14.3 ns
* + k x 500 ps, the pad about 0.55 ns later): pad at mid level (pm) and at Vref (pv), the
* inputs crossing, a = b (av, bv), out at 50 % (oc) and within 10 % of its rail (os), each in the direction the
* swap sets (out rises with the pad at swap 0, falls with it at swap 1)
meas tran lo1 find v(pad) at=23.775n
meas tran hi1 find v(pad) at=25.275n
let md1 = (lo1 + hi1)/2
meas tran pm1_6 when v(pad)=$&md1 cross=1 td=17.6n
meas tran pv1_6 when v(pad)=$&vrf cross=1 td=17.6n
let tq = pv1_6 - 20p
meas tran bv1_6 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc1_6 when v(out)=$&vh fall=1 td=$&tq
meas tran os1_6 when v(out)=$&v10 fall=1 td=$&tq
meas tran pm1_7 when v(pad)=$&md1 cross=1 td=18.1n
meas tran pv1_7 when v(pad)=$&vrf cross=1 td=18.1n
let tq = pv1_7 - 20p
meas tran bv1_7 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc1_7 when v(out)=$&vh rise=1 td=$&tq
meas tran os1_7 when v(out)=$&v90 rise=1 td=$&tq
meas tran pm1_8 when v(pad)=$&md1 cross=1 td=18.6n
meas tran pv1_8 when v(pad)=$&vrf cross=1 td=18.6n
let tq = pv1_8 - 20p
meas tran bv1_8 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc1_8 when v(out)=$&vh fall=1 td=$&tq
meas tran os1_8 when v(out)=$&v10 fall=1 td=$&tq
meas tran pm1_9 when v(pad)=$&md1 cross=1 td=19.1n
meas tran pv1_9 when v(pad)=$&vrf cross=1 td=19.1n
let tq = pv1_9 - 20p
meas tran bv1_9 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc1_9 when v(out)=$&vh rise=1 td=$&tq
meas tran os1_9 when v(out)=$&v90 rise=1 td=$&tq
meas tran pm1_10 when v(pad)=$&md1 cross=1 td=19.6n
meas tran pv1_10 when v(pad)=$&vrf cross=1 td=19.6n
let tq = pv1_10 - 20p
meas tran bv1_10 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc1_10 when v(out)=$&vh fall=1 td=$&tq
meas tran os1_10 when v(out)=$&v10 fall=1 td=$&tq
meas tran pm1_11 when v(pad)=$&md1 cross=1 td=20.1n
meas tran pv1_11 when v(pad)=$&vrf cross=1 td=20.1n
let tq = pv1_11 - 20p
meas tran bv1_11 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc1_11 when v(out)=$&vh rise=1 td=$&tq
meas tran os1_11 when v(out)=$&v90 rise=1 td=$&tq
meas tran pm1_15 when v(pad)=$&md1 cross=1 td=22.1n
meas tran pv1_15 when v(pad)=$&vrf cross=1 td=22.1n
let tq = pv1_15 - 20p
meas tran bv1_15 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc1_15 when v(out)=$&vh fall=1 td=$&tq
meas tran os1_15 when v(out)=$&v10 fall=1 td=$&tq
meas tran pm1_16 when v(pad)=$&md1 cross=1 td=22.6n
meas tran pv1_16 when v(pad)=$&vrf cross=1 td=22.6n
let tq = pv1_16 - 20p
meas tran bv1_16 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc1_16 when v(out)=$&vh rise=1 td=$&tq
meas tran os1_16 when v(out)=$&v90 rise=1 td=$&tq
meas tran pm1_22 when v(pad)=$&md1 cross=1 td=25.6n
meas tran pv1_22 when v(pad)=$&vrf cross=1 td=25.6n
let tq = pv1_22 - 20p
meas tran bv1_22 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc1_22 when v(out)=$&vh rise=1 td=$&tq
meas tran os1_22 when v(out)=$&v90 rise=1 td=$&tq
meas tran pm1_23 when v(pad)=$&md1 cross=1 td=26.1n
meas tran pv1_23 when v(pad)=$&vrf cross=1 td=26.1n
let tq = pv1_23 - 20p
meas tran bv1_23 when v(xpm.a)=v(xpm.b) cross=1 td=$&tq
meas tran oc1_23 when v(out)=$&vh fall=1 td=$&tq
meas tran os1_23 when v(out)=$&v10 fall=1 td=$&tq
echo "padmon_pad_lo_v = $&lo0"
echo "padmon_pad_hi_v = $&hi0"
echo "padmon_pad_mid_v = $&md0"
* delays, pad mid level to out 50 % (ps); edge k rises at the pad for k = 6 8 10 15 23
let d0_6 = (oc0_6 - pm0_6)*1e12
let d0_7 = (oc0_7 - pm0_7)*1e12
let d0_8 = (oc0_8 - pm0_8)*1e12
let d0_9 = (oc0_9 - pm0_9)*1e12
let d0_10 = (oc0_10 - pm0_10)*1e12
let d0_11 = (oc0_11 - pm0_11)*1e12
let d0_15 = (oc0_15 - pm0_15)*1e12
let d0_16 = (oc0_16 - pm0_16)*1e12
let d0_22 = (oc0_22 - pm0_22)*1e12
let d0_23 = (oc0_23 - pm0_23)*1e12
let d1_6 = (oc1_6 - pm1_6)*1e12
let d1_7 = (oc1_7 - pm1_7)*1e12
let d1_8 = (oc1_8 - pm1_8)*1e12
let d1_9 = (oc1_9 - pm1_9)*1e12
let d1_10 = (oc1_10 - pm1_10)*1e12
let d1_11 = (oc1_11 - pm1_11)*1e12
let d1_15 = (oc1_15 - pm1_15)*1e12
let d1_16 = (oc1_16 - pm1_16)*1e12
let d1_22 = (oc1_22 - pm1_22)*1e12
let d1_23 = (oc1_23 - pm1_23)*1e12
* swap 0: out rises on the pad's rise; swap 1: on its fall
let rf0 = ((d0_6 + d0_8 + d0_10) - (d0_7 + d0_9 + d0_11))/3
let rf1 = ((d1_7 + d1_9 + d1_11) - (d1_6 + d1_8 + d1_10))/3
let rfi0 = ((d0_15 + d0_23) - (d0_16 + d0_22))/2
let rfi1 = ((d1_16 + d1_22) - (d1_15 + d1_23))/2
echo "padmon_rf_s0_ps = $&rf0"
echo "padmon_rf_s1_ps = $&rf1"
echo "padmon_rf_iso_s0_ps = $&rfi0"
echo "padmon_rf_iso_s1_ps = $&rfi1"
let rfm = max(abs(rf0), abs(rf1))
echo "padmon_rf_ps = $&rfm"
let dl = vector(20)
let dl[0] = d0_6
let dl[1] = d0_7
let dl[2] = d0_8
let dl[3] = d0_9
let dl[4] = d0_10
let dl[5] = d0_11
let dl[6] = d0_15
let dl[7] = d0_16
let dl[8] = d0_22
let dl[9] = d0_23
let dl[10] = d1_6
let dl[11] = d1_7
let dl[12] = d1_8
let dl[13] = d1_9
let dl[14] = d1_10
let dl[15] = d1_11
let dl[16] = d1_15
let dl[17] = d1_16
let dl[18] = d1_22
let dl[19] = d1_23
let dmax = vecmax(dl)
let dmin = vecmin(dl)
echo "padmon_delay_ps = $&dmax"
echo "padmon_delay_min_ps = $&dmin"
* isolated bits against 1010, same edge and swap
let r0 = (d0_6 + d0_8 + d0_10)/3
let f0 = (d0_7 + d0_9 + d0_11)/3
let r1 = (d1_6 + d1_8 + d1_10)/3
let f1 = (d1_7 + d1_9 + d1_11)/3
let isv = vector(8)
let isv[0] = abs(d0_15 - r0)
let isv[1] = abs(d0_23 - r0)
let isv[2] = abs(d0_16 - f0)
let isv[3] = abs(d0_22 - f0)
let isv[4] = abs(d1_15 - r1)
let isv[5] = abs(d1_23 - r1)
let isv[6] = abs(d1_16 - f1)
let isv[7] = abs(d1_22 - f1)
let isi = vecmax(isv)
echo "padmon_isi_ps = $&isi"
let st = vector(20)
let st[0] = os0_6 - pm0_6
let st[1] = os0_7 - pm0_7
let st[2] = os0_8 - pm0_8
let st[3] = os0_9 - pm0_9
let st[4] = os0_10 - pm0_10
let st[5] = os0_11 - pm0_11
let st[6] = os0_15 - pm0_15
let st[7] = os0_16 - pm0_16
let st[8] = os0_22 - pm0_22
let st[9] = os0_23 - pm0_23
let st[10] = os1_6 - pm1_6
let st[11] = os1_7 - pm1_7
let st[12] = os1_8 - pm1_8
let st[13] = os1_9 - pm1_9
let st[14] = os1_10 - pm1_10
let st[15] = os1_11 - pm1_11
let st[16] = os1_15 - pm1_15
let st[17] = os1_16 - pm1_16
let st[18] = os1_22 - pm1_22
let st[19] = os1_23 - pm1_23
let stm = vecmax(st)*1e12
echo "padmon_settle_ps = $&stm"
* widths as out reads them, averaged over the swaps, less the pad's widths at Vref
let w1p = ((pv0_7 - pv0_6) + (pv0_9 - pv0_8) + (pv0_11 - pv0_10) + (pv1_7 - pv1_6) + (pv1_9 - pv1_8) + (pv1_11 - pv1_10))/6
let w1o = ((oc0_7 - oc0_6) + (oc0_9 - oc0_8) + (oc0_11 - oc0_10) + (oc1_7 - oc1_6) + (oc1_9 - oc1_8) + (oc1_11 - oc1_10))/6
let w0p = ((pv0_8 - pv0_7) + (pv0_10 - pv0_9) + (pv1_8 - pv1_7) + (pv1_10 - pv1_9))/4
let w0o = ((oc0_8 - oc0_7) + (oc0_10 - oc0_9) + (oc1_8 - oc1_7) + (oc1_10 - oc1_9))/4
let res1010 = ((w1o - w1p) - (w0o - w0p))/2*1e12
let e1 = ((oc0_16 - oc0_15) + (oc1_16 - oc1_15))/2 - ((pv0_16 - pv0_15) + (pv1_16 - pv1_15))/2
let e0 = ((oc0_23 - oc0_22) + (oc1_23 - oc1_22))/2 - ((pv0_23 - pv0_22) + (pv1_23 - pv1_22))/2
let resiso = (e1 - e0)/2*1e12
echo "padmon_residual_1010_ps = $&res1010"
echo "padmon_residual_iso_ps = $&resiso"
let res = max(abs(res1010), abs(resiso))
echo "padmon_residual_ps = $&res"
* the swap switches' delay into the inputs (a at swap 0, b at swap 1), pad and node at Vref
let rc = vector(20)
let rc[0] = av0_6 - pv0_6
let rc[1] = av0_7 - pv0_7
let rc[2] = av0_8 - pv0_8
let rc[3] = av0_9 - pv0_9
let rc[4] = av0_10 - pv0_10
let rc[5] = av0_11 - pv0_11
let rc[6] = av0_15 - pv0_15
let rc[7] = av0_16 - pv0_16
let rc[8] = av0_22 - pv0_22
let rc[9] = av0_23 - pv0_23
let rc[10] = bv1_6 - pv1_6
let rc[11] = bv1_7 - pv1_7
let rc[12] = bv1_8 - pv1_8
let rc[13] = bv1_9 - pv1_9
let rc[14] = bv1_10 - pv1_10
let rc[15] = bv1_11 - pv1_11
let rc[16] = bv1_15 - pv1_15
let rc[17] = bv1_16 - pv1_16
let rc[18] = bv1_22 - pv1_22
let rc[19] = bv1_23 - pv1_23
let rcm = vecmax(rc)*1e12
echo "padmon_swap_rc_ps = $&rcm"
let rcd = ((rc[0] + rc[2] + rc[4]) - (rc[1] + rc[3] + rc[5]))/3*1e12
echo "padmon_swap_rc_rf_ps = $&rcd"
* pad capacitance: charge into the pad pin over the isolated 0's settled fall (bit 22) and the
* rise after it (bit 23), from 100 ps before the pad's mid-level crossing to 300 ps after
let t1 = pm0_22 - 100p
let t2 = pm0_22 + 300p
meas tran q0f integ i(vpi) from=$&t1 to=$&t2
let t1 = pm0_23 - 100p
let t2 = pm0_23 + 300p
meas tran q0r integ i(vpi) from=$&t1 to=$&t2
let t1 = pm1_22 - 100p
let t2 = pm1_22 + 300p
meas tran q1f integ i(vpi) from=$&t1 to=$&t2
let t1 = pm1_23 - 100p
let t2 = pm1_23 + 300p
meas tran q1r integ i(vpi) from=$&t1 to=$&t2
let cv = vector(4)
let cv[0] = abs(q0f)/(hi0 - lo0)*1e15
let cv[1] = abs(q0r)/(hi0 - lo0)*1e15
let cv[2] = abs(q1f)/(hi1 - lo1)*1e15
let cv[3] = abs(q1r)/(hi1 - lo1)*1e15
let cp = vecmax(cv)
echo "padmon_cpad_ff = $&cp"
* en = 0
meas tran ioffd avg i(vdm) from=30.5n to=31.5n
meas tran ioffp avg i(vpi) from=30.5n to=31.5n
meas tran ioffr avg i(vri) from=30.5n to=31.5n
let ioff = (abs(ioffd) + abs(ioffp) + abs(ioffr))*1e6
echo "padmon_off_current_ua = $&ioff"
meas tran vout0 find v(out) at=31.4n
echo "padmon_off_out_v = $&vout0"
meas tran ion avg i(vdm) from=20n to=25n
let ionu = ion*1e6
echo "padmon_on_current_ua = $&ionu"
rusage time
.endc
.end
