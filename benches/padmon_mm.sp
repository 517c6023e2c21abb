padmon_mm: pad_mon input-referred offset at swap 0 and swap 1 (one mismatch sample a run)
* The pad ramps through Vref at 10 mV/ns, up from Vref - 50 mV and back down, at each swap; the
* pad level where out changes, mean of the up and the down ramp, less Vref is the offset (the
* mean takes out the delay of about 0.3 ns, 3 mV on the ramp). Without mismatch it reads the
* systematic offset. The ramp reaches the pad through 24 ohm into 250 fF (the pad's impedance);
* swap and en come from the logic's flops (ddrv); out carries psdl_sel's first level and 20 fF.
*   segment  swap  ramp
*   1-11 ns   0    up Vref - 50 mV to Vref + 50 mV, hold, down (11-21 ns)
*   23-43 ns  1    the same (swap at 22 ns)
* Figures (mV):
*   padmon_offset_mv       swap 0: the threshold on the pad less Vref
*   padmon_offset_s1_mv    swap 1: the same (its sign flips with the swap)
*   padmon_offset_swap_mv  their mean: what the loop keeps after the two swaps
vdd  vdd  0 {vdd}
vq   vddq 0 {vddq}
vss  vss  0 0
vr   vref 0 {0.7*vddq}
.subckt ddrv a y vdd vss
XMN1 n a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP1 n a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN2 y n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP2 y n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ends ddrv
vramp rp 0 pwl(0 {0.7*vddq - 0.05} 1n {0.7*vddq - 0.05} 11n {0.7*vddq + 0.05} 12n {0.7*vddq + 0.05}
+ 22n {0.7*vddq - 0.05} 23n {0.7*vddq - 0.05} 33n {0.7*vddq + 0.05} 34n {0.7*vddq + 0.05}
+ 44n {0.7*vddq - 0.05})
rin  rp pad 24
cpad pad 0 250f
vsw  sws 0 pwl(0 0 22n 0 22.03n {vdd})
xsw  sws swap vdd vss ddrv
ven  ens 0 {vdd}
xen  ens en vdd vss ddrv
xpm  pad vref swap en out vdd vss pad_mon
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
.tran 5p 44n 0 20p
.control
run
rusage traniter
meas tran vs find v(vdd) at=1n
meas tran vqs find v(vddq) at=1n
let vh = vs/2
let vrf = 0.7*vqs
* swap 0: out rises with the pad on the up ramp, falls on the down ramp; swap 1 the reverse
meas tran vu0 find v(pad) when v(out)=$&vh rise=1 td=1.5n
meas tran vd0 find v(pad) when v(out)=$&vh fall=1 td=12n
meas tran vu1 find v(pad) when v(out)=$&vh fall=1 td=23.5n
meas tran vd1 find v(pad) when v(out)=$&vh rise=1 td=34n
let off0 = ((vu0 + vd0)/2 - vrf)*1000
let off1 = ((vu1 + vd1)/2 - vrf)*1000
let offs = (off0 + off1)/2
let hy0 = (vu0 - vd0)*1000
echo "padmon_offset_mv = $&off0"
echo "padmon_offset_s1_mv = $&off1"
echo "padmon_offset_swap_mv = $&offs"
echo "padmon_ramp_lag_mv = $&hy0"
rusage time
.endc
.end
