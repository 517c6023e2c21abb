v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C1: wire from the pad
to the resistor bank,
estimate} 60 -60 0 0 0.2 0.2 {}
T {R1: 8 legs of w=2u l=3.44u, 480 ohm each = 60 ohm;
2u wide so a leg carries 1.5 mA at a 0.4 VDDQ pad (0.75 mA/um);
untrimmed: the rppd sheet, 234 / 260 / 286 ohm/sq at bcs / typ / wcs;
body on vddq: no vss port here, and a floating sub! net
leaves no operating point} 440 -130 0 0 0.2 0.2 {}
N -240 -160 1000 -160 {lab=vddq}
N -240 80 1000 80 {lab=pad}
N 0 -160 0 -30 {lab=vddq}
N 0 30 0 80 {lab=pad}
N 360 -160 360 -30 {lab=vddq}
N 360 30 360 80 {lab=pad}
C {devices/iopin.sym} -240 80 0 1 {name=p0 lab=pad}
C {devices/iopin.sym} -240 -160 0 1 {name=p1 lab=vddq}
C {devices/capa.sym} 0 0 2 1 {name=C1 m=1 value=2f}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=R1 w=2e-6 l=3.44e-6 model=rppd body=vddq spiceprefix=X b=0 m=8}
