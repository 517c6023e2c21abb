* ddrv: a data bit as the logic's flop drives it (dffr's output stage: 0.6 / 1.2 um behind a
* minimum inverter); the benches' kit-device data driver.
.subckt ddrv a y vdd vss
XMN1 n a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP1 n a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN2 y n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP2 y n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ends ddrv
