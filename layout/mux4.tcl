# mux4 on SG13G2, drawn flat in one Magic cell: three window rows (out, the window decode,
# outp) under four trim rows (trimph, one a phase, two abreast). Every row: VSS rail and ptap,
# nMOS zone, gate channel, pMOS zone in its nwell, VDD rail and ntap. Devices in single
# fingers where the row allows. Wires: M1 source/drain strips and gate bars, M2 tracks, M3
# jumpers inside a row, M4 columns for the windows wpb and wn, M5 columns for ct and cb, M3
# column for en, M3 supply straps at the sides.
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#        layout/mux4.tcl   (writes $MUX4_OUT/mux4.mag and mux4.gds, default build/layout)

set here [file dirname [file normalize [info script]]]
set outdir build/layout
if {[info exists env(MUX4_OUT)]} { set outdir $env(MUX4_OUT) }
file mkdir $outdir
cd $outdir
load mux4 -silent
select top cell
erase *
snap internal

# ---- geometry (um)
set P   0.51      ;# strip pitch: contact 0.16 + 2 x 0.11 to gate + gate 0.13
set TP  0.55      ;# track pitch: 0.3 via pad + 0.21 M2 space
set XL  -2.6      ;# left edge of the VSS strap

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}
proc pad {layers x y {h 0.15}} { foreach l $layers { R $l [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] } }
proc v1 {x y} { pad {m1 m2} $x $y; pad via1 $x $y 0.1 }
proc v2 {x y} { pad {m2 m3} $x $y; pad via2 $x $y 0.1 }
proc v3 {x y} { pad {m3 m4} $x $y; pad via3 $x $y 0.1 }
proc v4 {x y} { pad {m4 m5} $x $y; pad via4 $x $y 0.1 }

# ---- a row: nN tracks over the nMOS zone, nC in the channel, nP over the pMOS zone
proc row {name y0 nN nC nP HN HP} {
    global ROW TP
    set nzlo [expr {$y0 + 1.0}]
    set nzhi [expr {$nzlo + max($HN, 0.4 + ($nN - 1) * $TP)}]
    set c0   [expr {$nzhi + 0.55}]
    set pzlo [expr {$c0 + ($nC - 1) * $TP + 0.55}]
    set pzhi [expr {$pzlo + max($HP, 0.4 + ($nP - 1) * $TP)}]
    set ROW($name) [dict create y0 $y0 nzlo $nzlo nzhi $nzhi c0 $c0 pzlo $pzlo pzhi $pzhi \
        vdd [expr {$pzhi + 0.85}] vss [expr {$y0 + 0.3}] top [expr {$pzhi + 1.15}] xn 0 xp 0 \
        lastn {} lastp {}]
}
proc rv {r k} { global ROW; return [dict get $ROW($r) $k] }
proc rset {r k v} { global ROW; dict set ROW($r) $k $v }
# track y: zone n (M2 over nMOS, from the bottom), c (M2 in the channel, from the bottom; l and u
# are gate landings there, for nMOS and pMOS gates whose net runs on M4), p (M2 over pMOS, from
# the top), mn and mp (M4 lines over the nMOS and pMOS zones), mt (M4 lines on channel pitch)
proc ty {r zone i} {
    global TP
    switch $zone {
        n - mn { return [expr {[rv $r nzlo] + 0.2 + $i * $TP}] }
        nt { return [expr {[rv $r nzhi] - 0.2 - $i * $TP}] }
        pt { return [expr {[rv $r pzlo] + 0.2 + $i * $TP}] }
        c - l - u - mt { return [expr {[rv $r c0] + $i * $TP}] }
        p - mp { return [expr {[rv $r pzhi] - 0.2 - $i * $TP}] }
    }
}
# trk ROW ZONE INDEX NET: the net's M2 track; each via on it widens its span
proc trk {r zone i net} { global TRK SPAN; set TRK($r,$zone,$net) $i; set SPAN($r,$zone,$net) {} }
proc hit {r zone net x} {
    global TRK SPAN
    if {![info exists TRK($r,$zone,$net)]} { error "no $zone track for $net in row $r" }
    lappend SPAN($r,$zone,$net) $x
    return [ty $r $zone $TRK($r,$zone,$net)]
}

# ---- one transistor: nf fingers of width wf, strips alternating s, d from the left; gate
# bar on channel track of net g. Placed at the row's cursor; shares the first strip with the
# last device when the net and the finger width agree.
proc mos {type r nf wf s g d {gz c} {anchor rail}} {
    global P
    set k [expr {$type eq "n" ? "n" : "p"}]
    set last [rv $r last$k]
    set x0 [rv $r x$k]
    if {$last ne "" && [lindex $last 0] eq $s && [lindex $last 1] == $wf} {
        set x0 [expr {$x0 - $P}]
    }
    set tz $k
    if {$type eq "n"} {
        set ylo [rv $r nzlo]; set yhi [expr {$ylo + $wf}]
        if {$anchor eq "chan"} { set yhi [rv $r nzhi]; set ylo [expr {$yhi - $wf}]; set tz nt }
        set diff ndiff; set ct ndc; set rail vss
    } else {
        set yhi [rv $r pzhi]; set ylo [expr {$yhi - $wf}]
        if {$anchor eq "chan"} { set ylo [rv $r pzlo]; set yhi [expr {$ylo + $wf}]; set tz pt }
        set diff pdiff; set ct pdc; set rail vdd
    }
    R $diff [expr {$x0 - 0.15}] $ylo [expr {$x0 + $nf * $P + 0.15}] $yhi
    # gates and their bar on the channel track
    set yc [hit $r $gz $g [expr {$x0 + $P / 2.0}]]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {$x0 + ($i + 0.5) * $P}]
        if {$type eq "n"} {
            R poly [expr {$gx - 0.065}] [expr {$ylo - 0.18}] [expr {$gx + 0.065}] $yc
        } else {
            R poly [expr {$gx - 0.065}] $yc [expr {$gx + 0.065}] [expr {$yhi + 0.18}]
        }
        pad pc $gx $yc 0.08
    }
    set gx0 [expr {$x0 + 0.5 * $P}]
    set gxn [expr {$x0 + ($nf - 0.5) * $P}]
    R poly [expr {$gx0 - 0.15}] [expr {$yc - 0.15}] [expr {$gxn + 0.15}] [expr {$yc + 0.15}]
    R m1   [expr {$gx0 - 0.15}] [expr {$yc - 0.15}] [expr {$gxn + 0.15}] [expr {$yc + 0.15}]
    v1 $gx0 $yc
    if {$gz ne "c"} {
        # a landing: M3 stub from the gate bar to the net's M4 line
        set ym [hit $r [expr {$gz eq "l" ? "mn" : "mp"}] $g $gx0]
        v2 $gx0 $yc; v3 $gx0 $ym
        R m3 [expr {$gx0 - 0.1}] [expr {min($yc, $ym)}] [expr {$gx0 + 0.1}] [expr {max($yc, $ym)}]
    }
    # source and drain strips
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x0 + $i * $P}]
        set net [expr {$i % 2 ? $d : $s}]
        if {[string index $net 0] eq "~"} continue
        R $ct [expr {$sx - 0.08}] [expr {$ylo + 0.07}] [expr {$sx + 0.08}] [expr {$yhi - 0.07}]
        set a [expr {$ylo + 0.02}]; set b [expr {$yhi - 0.02}]
        if {$net eq $rail} {
            if {$type eq "n"} { set a [rv $r vss] } else { set b [rv $r vdd] }
        } else {
            set y [hit $r $tz $net $sx]
            v1 $sx $y
            set a [expr {min($a, $y)}]; set b [expr {max($b, $y)}]
        }
        R m1 [expr {$sx - 0.08}] $a [expr {$sx + 0.08}] $b
    }
    set lastnet [expr {$nf % 2 ? $d : $s}]
    rset $r last$k [list $lastnet $wf]
    rset $r x$k [expr {$x0 + ($nf + 1) * $P}]
}
proc nmos {r nf wf s g d {gz c} {a rail}} { mos n $r $nf $wf $s $g $d $gz $a }
proc pmos {r nf wf s g d {gz c} {a rail}} { mos p $r $nf $wf $s $g $d $gz $a }
# skip: an empty step of n pitches on the n or p cursor (lines devices up across the channel)
proc skip {k r n} { global P; rset $r x$k [expr {[rv $r x$k] + $n * $P}]; rset $r last$k {} }
proc at {k r x} { rset $r x$k $x; rset $r last$k {} }

# jump ROW NET X: M3 from the net's lowest to its highest track in the row (rails included
# for vdd and vss), a via2 at each
proc jump {r net x} {
    global TRK
    set ys {}
    foreach z {n nt c l u pt p} {
        if {[info exists TRK($r,$z,$net)]} { set y [hit $r $z $net $x]; v2 $x $y; lappend ys $y }
    }
    foreach z {mn mp mt} {
        if {[info exists TRK($r,$z,$net)]} { set y [hit $r $z $net $x]; v3 $x $y; lappend ys $y }
    }
    if {$net in {vdd vss}} {
        set y [rv $r $net]; v1 $x $y; v2 $x $y; lappend ys $y
        R m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    }
    R m3 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ys]
}
# tie ROW X ZONE NET ZONE NET: an M3 jumper joining two tracks that carry one net
proc tie {r x z1 n1 z2 n2} {
    set y1 [hit $r $z1 $n1 $x]; set y2 [hit $r $z2 $n2 $x]
    v2 $x $y1; v2 $x $y2
    R m3 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}
# bus NET X ROWS: an M3 column joining the net's channel tracks and M4 lines in the rows listed
proc bus {net x rows} {
    global TRK
    set ys {}
    foreach r $rows {
        set zs {mn mp}
        if {![info exists TRK($r,mn,$net)] && ![info exists TRK($r,mp,$net)]} { set zs c }
        foreach z $zs {
            if {![info exists TRK($r,$z,$net)]} continue
            set y [hit $r $z $net $x]; lappend ys $y
            if {$z eq "c"} { v2 $x $y } else { v3 $x $y }
        }
    }
    R m3 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ys]
    return [list $x [tcl::mathfunc::min {*}$ys]]
}
# col NET X {ROW ZONE ...}: an M5 column joining the net's M4 lines in the rows and zones listed
proc col {net x hits} {
    set ys {}
    foreach {r z} $hits { set y [hit $r $z $net $x]; v4 $x $y; lappend ys $y }
    R m5 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ys]
}
# the M2 tracks, each from its first to its last via
proc tracks {} {
    global TRK SPAN
    foreach key [array names TRK] {
        lassign [split $key ,] r z net
        set xs $SPAN($key)
        if {[llength $xs] == 0} { error "track $key has no via" }
        set y [ty $r $z $TRK($key)]
        set a [tcl::mathfunc::min {*}$xs]; set b [tcl::mathfunc::max {*}$xs]
        if {$b - $a < 0.4} { set a [expr {($a + $b) / 2.0 - 0.2}]; set b [expr {$a + 0.4}] }
        R [expr {$z in {mn mp mt} ? "m4" : "m2"}] [expr {$a - 0.15}] [expr {$y - 0.1}] [expr {$b + 0.15}] [expr {$y + 0.1}]
    }
}
# rails, taps and nwell of a row from x1 to x2; VSS rail runs on to the left strap, VDD to the right
proc rails {r x1 x2 xvdd} {
    global XL
    set y0 [rv $r y0]
    R m1 $XL $y0 $x2 [expr {$y0 + 0.6}]
    R psd $x1 [expr {$y0 + 0.15}] $x2 [expr {$y0 + 0.45}]
    R psc [expr {$x1 + 0.07}] [expr {$y0 + 0.22}] [expr {$x2 - 0.07}] [expr {$y0 + 0.38}]
    set yv [rv $r vdd]
    R m1 $x1 [expr {$yv - 0.3}] $xvdd [expr {$yv + 0.3}]
    R nsd $x1 [expr {$yv - 0.15}] $x2 [expr {$yv + 0.15}]
    R nsc [expr {$x1 + 0.07}] [expr {$yv - 0.08}] [expr {$x2 - 0.07}] [expr {$yv + 0.08}]
    R nwell [expr {$x1 - 0.4}] [expr {[rv $r pzlo] - 0.35}] [expr {$x2 + 0.4}] [expr {$yv + 0.55}]
}
proc strap {net x rows} {
    set ys {}
    foreach r $rows {
        set y [rv $r $net]; v1 $x $y; v2 $x $y; lappend ys [expr {$y - 0.3}] [expr {$y + 0.3}]
        R m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    R m3 [expr {$x - 0.3}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.3}] [tcl::mathfunc::max {*}$ys]
    return [list $x [tcl::mathfunc::min {*}$ys]]
}
set PORTN 0
proc pin {name layer x y} {
    global PORTN
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make [incr PORTN]
}
proc tport {name r z net} {
    global SPAN TRK P
    set x [expr {[tcl::mathfunc::min {*}$SPAN($r,$z,$net)] + $P / 2.0}]
    pin $name m2 $x [ty $r $z $TRK($r,$z,$net)]
}

proc al {r} { set x [expr {max([rv $r xn], [rv $r xp])}]; at n $r $x; at p $r $x; return $x }

# land ROW ZONE NET X: M2 track up to M4 (via2, via3, M3 pad long enough for its area)
proc land {r z net x} {
    set y [hit $r $z $net $x]
    v2 $x $y; v3 $x $y
    R m3 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    return $y
}
# wcol NET X {ROW ZONE ...}: an M4 column joining the net's M2 tracks in the rows listed
proc wcol {net x hits} {
    set ys {}
    foreach {r z} $hits { lappend ys [land $r $z $net $x] }
    R m4 [expr {$x - 0.1}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.1}] [tcl::mathfunc::max {*}$ys]
}
# drop NET X ROW TROW: from the net's channel track in ROW up to M5, an M5 column to its M4
# line in trim row TROW
proc drop {net x r tr} {
    set y1 [land $r c $net $x]
    R m4 [expr {$x - 0.15}] [expr {$y1 - 0.3}] [expr {$x + 0.15}] [expr {$y1 + 0.3}]
    v4 $x $y1
    set y2 [hit $tr mt $net $x]; v4 $x $y2
    R m5 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# trim bank, bit i: fingers and finger width of the x half's cap and switch, the y half's switch
# and cap (bits 3 to 5); switches half their cap's width (one RC), caps fitted in periodic
# operation (benches/trim.sp) on this extraction
array set TRIMX {c0 {1 0.72} s0 {1 0.36} c1 {1 1.03} s1 {1 0.52} c2 {1 2.63} s2 {1 1.32}
                 c3 {1 1.88} s3 {1 0.94} c4 {2 3.93} s4 {1 3.93} c5 {2 7.53} s5 {2 3.77}}
array set TRIMY {s3 {1 1.2} c3 {1 2.4} s4 {1 1.28} c4 {1 2.57} s5 {1 3.93} c5 {1 7.85}}

# ---- trim row k: x = the phase through the gated inverter, loaded by the switched caps; y by
# the buffer, loaded by the second half of bits 3 to 5; tm and ct by two inverters from y, cm by
# the always-on pass gate, cb by one inverter; cross inverters on ct, cb
proc trimrow {r k y0 x0 mct mcb} {
    global P TRIMX TRIMY
    set ct ct$k; set cb cb$k; set c c$k
    row $r $y0 4 7 4 8.0 9.0
    foreach n {ne tm cm} { trk $r n 0 $n }
    trk $r n 1 x; trk $r p 0 x; trk $r c 5 x
    trk $r n 3 y; trk $r p 3 y; trk $r c 6 y
    foreach n [list $cb $ct] { trk $r n 2 $n; trk $r p 2 $n }
    foreach i {0 1 2 3 4 5} {
        trk $r c 0 t${k}_$i
        trk $r n 0 tb$i; trk $r p 1 tb$i; trk $r c 3 tb$i
        trk $r p 2 k$i; trk $r c 2 k$i
    }
    foreach i {3 4 5} { trk $r n 0 ky$i; trk $r c 4 ky$i }
    trk $r c 0 vdd
    trk $r c 1 en
    trk $r c 2 $c
    foreach n {tm cm} { trk $r c 3 $n; trk $r p 1 $n }
    trk $r c 4 $ct; trk $r mt $mct $ct
    trk $r c 5 $cb; trk $r mt $mcb $cb
    trk $r c 6 vss

    at n $r $x0; at p $r $x0
    nmos $r 1 3.5 ne $c x             ;# MN4 3.5u: the gated inverter's nMOS
    pmos $r 1 6.0 vdd $c x            ;# MP4 6u
    set x [al $r]
    nmos $r 2 7.0 ne en vss           ;# MN1 14u: the enable foot, wide so x falls fast
    at p $r $x
    pmos $r 1 0.3 vdd en x            ;# MP1 0.3u: holds x high when disabled
    # bit i: t_i's inverter, a pMOS switch from x to k_i (on from VDD down to about |Vtp|: no
    # memory) over an nMOS gate cap; bits 3 to 5 also an nMOS switch from y to ky_i over a pMOS
    # gate cap, whose rise/fall error is the opposite of the x half's
    foreach i {1 2 3 4 5 0} {
        set x [al $r]
        nmos $r 1 0.3 vss t${k}_$i tb$i   ;# inverter 0.3u / 0.3u
        pmos $r 1 0.3 vdd t${k}_$i tb$i
        jump $r tb$i [expr {$x + $P}]
        set x [al $r]
        nmos $r {*}$TRIMX(c$i) vss k$i vss
        pmos $r {*}$TRIMX(s$i) x tb$i k$i
        jump $r k$i [expr {$x + $P}]
        if {$i >= 3} {
            set x [al $r]
            nmos $r {*}$TRIMY(s$i) y t${k}_$i ky$i
            pmos $r {*}$TRIMY(c$i) vdd ky$i vdd
            jump $r ky$i [expr {$x + $P}]
        }
    }
    set x [al $r]
    nmos $r 1 3.0 vss x y             ;# MNB 3u: the buffer
    pmos $r 1 6.0 vdd x y             ;# MPB 6u
    jump $r x [expr {$x + $P / 2.0}]
    set x [al $r]
    nmos $r 1 1.69 vss y tm           ;# MN6 1.69u: sized on the extracted ct/cb loads (F5)
    pmos $r 1 3.39 vdd y tm           ;# MP6 3.39u
    jump $r y [expr {$x + $P / 2.0}]
    set x [al $r]
    nmos $r 1 3.0 vss tm $ct          ;# MN8 3u: ct driver
    pmos $r 1 6.0 vdd tm $ct          ;# MP8 6u
    jump $r tm [expr {$x + $P / 2.0}]
    set x [al $r]
    nmos $r 1 0.6 vss $cb $ct         ;# MN13 0.6u: cross inverter cb -> ct
    pmos $r 1 1.2 vdd $cb $ct         ;# MP13 1.2u
    jump $r $ct [expr {$x + $P}]
    set x [expr {[al $r] + $P}]
    at n $r $x; at p $r [expr {$x + $P}]
    nmos $r 1 1.15 y vdd cm           ;# MN7 1.15u: pass gate, always on (matches the ct path's delay)
    pmos $r 1 2.3 y vss cm            ;# MP7 2.3u
    jump $r vdd [expr {$x + 0.5 * $P}]
    jump $r vss [expr {$x + 1.5 * $P}]
    set x [expr {[al $r] + $P}]
    at n $r $x; at p $r $x
    nmos $r 1 3.2 vss cm $cb          ;# MN9 3.2u: cb driver
    pmos $r 1 5.85 vdd cm $cb         ;# MP9 5.85u
    jump $r cm [expr {$x + $P / 2.0}]
    set x [al $r]
    nmos $r 1 0.6 vss $ct $cb         ;# MN12 0.6u: cross inverter ct -> cb
    pmos $r 1 1.2 vdd $ct $cb         ;# MP12 1.2u
    jump $r $cb [expr {$x + $P}]
    return [al $r]
}

# ---- window k of the out (o = q) and outp (o = p) rows, from xs: p's data inverter (p row only),
# then the two-high stacks onto the row's mid node m: data at the rail, the window device at m,
# one finger each; at the row's end the output inverter m -> out and m's keeper.
# wn and wpb come up on M4 columns at xs + 7P and 9P from the decode row.
set W 12                              ;# window pitch, in strip pitches
proc winrow {r o y0} {
    global P W
    set out [expr {$o eq "q" ? "out" : "outp"}]
    set m m$o
    row $r $y0 2 5 2 4.0 8.0
    trk $r n 0 $m; trk $r p 0 $m; trk $r c 4 $m
    trk $r n 1 $out; trk $r p 1 $out
    trk $r c 1 en
    foreach k {0 1 2 3} {
        set xs [expr {$k * $W * $P}]
        set g [expr {$o eq "q" ? "q$k" : "pb$k"}]
        trk $r c 0 wn$k; trk $r c 3 wpb$k
        if {$o eq "p"} {
            trk $r c 1 p$k; trk $r c 2 pb$k; trk $r n 1 pb$k; trk $r p 1 pb$k
            at n $r $xs; at p $r $xs
            nmos $r 1 0.3 pb$k p$k vss    ;# data inverter 0.3u / 0.6u
            pmos $r 1 0.6 pb$k p$k vdd
            jump $r pb$k $xs
        } else {
            trk $r c 2 q$k
        }
        set x [expr {$xs + 3 * $P}]
        at n $r $x; at p $r $x
        nmos $r 1 4.0 vss $g ~n$o$k       ;# data nMOS 4u, at the rail
        nmos $r 1 4.0 ~n$o$k wn$k $m      ;# window nMOS 4u, at m
        pmos $r 1 8.0 vdd $g ~p$o$k       ;# data pMOS 8u, at the rail
        pmos $r 1 8.0 ~p$o$k wpb$k $m     ;# window pMOS 8u, at m
    }
    set x [expr {4 * $W * $P}]
    at n $r $x; at p $r $x
    nmos $r 2 1.5 vss $m $out         ;# output inverter 3u / 6u: out's edges into predrv
    pmos $r 2 3.0 vdd $m $out         ;#   within 100 ps at ss_hot, m's self-load kept off out
    jump $r $m [expr {$x - $P}]
    jump $r $out [expr {$x + $P}]
    set x [expr {[al $r] + $P}]
    at p $r $x
    pmos $r 1 0.3 vdd en $m           ;# keeper 0.3u: holds m high (out low) when disabled
    return [expr {$x + 3 * $P}]
}

# ---- decode row: window k's wpb = NAND(ct_k, cb_k+1) and wn = NOR(cb_k, ct_k+1), gates
# aligned n over p; ct and cb on channel tracks, up to their trim rows on M5
proc decrow {r y0} {
    global P W
    row $r $y0 2 7 2 6.0 12.0
    # ct1..3 on c0, ct0 on c1 (it spans the row), cb1 and cb3 on c2, cb2 on c3, cb0 on c4
    trk $r c 0 ct1; trk $r c 0 ct2; trk $r c 0 ct3; trk $r c 1 ct0
    trk $r c 2 cb1; trk $r c 2 cb3; trk $r c 3 cb2; trk $r c 4 cb0
    foreach k {0 1 2 3} {
        set k1 [expr {($k + 1) % 4}]
        set xs [expr {$k * $W * $P}]
        trk $r n 0 wpb$k; trk $r p 0 wpb$k
        trk $r n 1 wn$k; trk $r p 1 wn$k
        at n $r $xs; at p $r $xs
        pmos $r 1 4.0 vdd ct$k wpb$k      ;# MPa 4u
        pmos $r 1 4.0 wpb$k cb$k1 vdd     ;# MPb 4u
        nmos $r 1 6.0 wpb$k ct$k ~a$k     ;# MNa 6u, at wpb
        nmos $r 1 6.0 ~a$k cb$k1 vss      ;# MNb 6u, at the rail
        set x [expr {$xs + 4 * $P}]
        at n $r $x; at p $r $x
        pmos $r 1 12.0 vdd ct$k1 ~b$k     ;# MPd 12u, at the rail
        pmos $r 1 12.0 ~b$k cb$k wn$k     ;# MPc 12u, at wn
        nmos $r 1 3.0 vss ct$k1 wn$k      ;# MNd 3u
        nmos $r 1 3.0 wn$k cb$k vss       ;# MNc 3u
        jump $r wpb$k [expr {$xs + 7 * $P}]
        jump $r wn$k [expr {$xs + 9 * $P}]
    }
    return [expr {4 * $W * $P}]
}

# ---- the cell: out, decode and outp rows at the bottom, trim rows above two abreast; en on an
# M3 bus column right of the rows, VSS strap left, VDD strap right
set rows {wq wd wp t1 t0 t2 t3}
set y 0
set w [winrow wq q $y]; set y [expr {[rv wq top] + 0.8}]
set w [expr {max($w, [decrow wd $y])}]; set y [expr {[rv wd top] + 0.8}]
set w [expr {max($w, [winrow wp p $y])}]; set y [expr {[rv wp top] + 0.8}]
# (ct and cb M4 lines of the two rows abreast on different tracks: t0's run under t1)
set xa [trimrow t1 1 $y 0 0 4]
set w [expr {max($w, [trimrow t0 0 $y [expr {$xa + $P}] 2 6])}]; set y [expr {[rv t0 top] + 0.8}]
set xa [trimrow t2 2 $y 0 0 4]
set w [expr {max($w, [trimrow t3 3 $y [expr {$xa + $P}] 2 6])}]
foreach k {0 1 2 3} {
    set xs [expr {$k * $W * $P}]
    wcol wpb$k [expr {$xs + 7 * $P}] {wq c wd n wp c}
    wcol wn$k [expr {$xs + 9 * $P}] {wq c wd n wp c}
    # ct_k and cb_k 5 pitches apart (their columns run the height of the cell); phase 0's
    # swapped, so that ct0, which spans the decode row, gains no stub
    set a [expr {$xs - 1.5 * $P}]; set b [expr {$xs + 3.5 * $P}]
    if {$k == 0} { lassign [list $a $b] b a }
    drop ct$k $a wd t$k
    drop cb$k $b wd t$k
}
set xb [expr {$w + 1.0}]
set pen [bus en $xb {wq wp t0 t1 t2 t3}]; set xb [expr {$xb + 0.6}]
set xv [expr {$xb + 0.6}]
foreach r $rows { rails $r -0.6 [expr {$w + 0.2}] [expr {$xv + 0.3}] }
tracks
set pvss [strap vss [expr {$XL + 0.3}] $rows]
set pvdd [strap vdd $xv $rows]

foreach k {3 2 1 0} { tport q$k wq c q$k }
foreach k {3 2 1 0} { tport p$k wp c p$k }
foreach k {0 1 2 3} { tport c$k t$k c c$k }
foreach k {0 1 2 3} { foreach i {5 4 3 2 1 0} { tport t${k}_$i t$k c t${k}_$i } }
pin en m3 [lindex $pen 0] [expr {[lindex $pen 1] + $P / 2.0}]
tport out wq n out
tport outp wp n outp
pin vdd m3 {*}$pvdd
pin vss m3 {*}$pvss

select top cell
puts "mux4: [box values] um"
save mux4
gds write mux4.gds
quit -noprompt
