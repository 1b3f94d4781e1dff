# cdac_array: the Okeweave capacitor array, drawn by explicit boxes in Magic.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/$PDK/libs.tech/magic/$PDK.magicrc \
#         layout/cdac_array.tcl          (make layout; writes build/layout/)
#
# Plan (doc/cdac_array.md has the picture and the reasons):
#  - 16 x 16 units of cap_mim_m3_1, 2 x 2 um, pitch 3.8 um (x) by 4.0 um (y),
#    in a ring of dummy units whose plates are both on VCM.
#  - Columns alternate sides as P N N P P N N P | P N N P P N N P, and each
#    column holds half of one subset of one side. The left half of the grid is
#    mirrored into the right half, and every column is mirrored about the
#    grid's middle row, so all eight subsets (and their binary nodes) share
#    the grid's centre as centroid.
#  - Bottom plates: every unit's met3 plate reaches 0.45 um north of its capm,
#    where a via2 (0.1 um outside the capm) drops to its node's met2 track.
#    Each column has five tracks (16, 8, 4, 2, 1 or X) that run south under
#    the units into a channel of met1 buses, one per node; the left column's
#    track goes on to the south edge, where the port is labelled.
#  - Top plates: a met4 strap along each column covers its units' capm
#    contacts, so it crosses only units of its own subset. North of the grid it
#    narrows, passes over the dummy row and lands by via3 on the met3 bus of its
#    net; a met4 riser takes each bus up to the switches at the north edge.
#  - Switches (nfet_01v8, L = 0.15): top[k] W = 4, join W = 1, tc_reset
#    W = 0.5, in a row along the north edge with a substrate tap to VSS.

set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal
load cdac_array -force

# a box in um on one layer
proc R {layer x1 y1 x2 y2} {
    box values [expr {round($x1*200)}] [expr {round($y1*200)}] \
               [expr {round($x2*200)}] [expr {round($y2*200)}]
    paint $layer
}
# a port: a label on metal in the top cell
proc P {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

set PX 3.8 ;# column pitch
set PY 4.0 ;# row pitch
set N 16   ;# columns and rows of real units

# ---------------------------------------------------------------- placement
# side and subset of each column, left half; the right half is its mirror
set colside   {P N N P P N N P}
set colsubset {A A B B C C D D}
# binary node of each row in a left column; a right column reads it upside down
set rownode {16 8 16 4 16 8 16 2 1 16 8 16 4 16 8 16}
set track   {16 0 8 1 4 2 2 3 1 4 X 4}

proc column {c} {
    global colside colsubset N
    set left [expr {$c < $N/2 ? $c : $N-1-$c}]
    return [list [lindex $colside $left] [lindex $colsubset $left]]
}
# the half of its units (L or R) where a column has its capm contacts and
# strap; the other half is free. Halves alternate R L R L ... in the left half
# of the grid and mirror into the right half, so every column's strap faces the
# strap of the same subset's other side, and free halves face free halves
# under a VCM shield (so the B and C columns at 3|4 and 11|12 meet there).
proc half {c} {
    global N
    if {$c >= $N/2} { return [expr {[half [expr {$N-1-$c}]] eq "L" ? "R" : "L"}] }
    return [expr {$c % 2 ? "L" : "R"}]
}
proc unitnode {c r} {
    global rownode N
    lassign [column $c] side sub
    set node [lindex $rownode [expr {$c < $N/2 ? $r : $N-1-$r}]]
    # subset D has one unit on node 1 and its dummy-weight unit on X
    if {$sub eq "D" && $node eq "1" && $c >= $N/2} {set node X}
    return B$side$sub$node
}

# ---------------------------------------------------------------- units
# one real unit: capm, its met3 plate with the via2 landing to the north,
# the capm contact, and the via2 onto the node's met2 track
array set trackx {}
array set tracktop {}
for {set c 0} {$c < $N} {incr c} {
    set x [expr {$PX*$c}]
    for {set r 0} {$r < $N} {incr r} {
        set y [expr {$PY*$r}]
        set net [unitnode $c $r]
        set t [dict get $track [string range $net 3 end]]
        set tx [expr {$x + 0.08 + 0.46*$t}]
        R m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+2.2}] [expr {$y+2.45}]
        R mimcap $x $y [expr {$x+2}] [expr {$y+2}]
        set h [expr {[half $c] eq "L" ? 0 : 0.9}]
        R mimcc [expr {$x+0.2+$h}] [expr {$y+0.2}] [expr {$x+0.9+$h}] [expr {$y+1.8}]
        R via2 [expr {$tx-0.14}] [expr {$y+2.1}] [expr {$tx+0.14}] [expr {$y+2.38}]
        set trackx($c,$net) $tx
        set tracktop($c,$net) [expr {$y+2.43}]
    }
    # top-plate strap over the contact half of the column's own units
    R m4 [expr {$x+0.195+$h}] 0.195 [expr {$x+0.905+$h}] [expr {$PY*($N-1)+1.805}]
}

# ---------------------------------------------------------------- dummy ring
# both plates on VCM: the ring's met3 is one VCM net, and each dummy's capm
# contact reaches a via3 onto that met3 just outside its capm, on the outer side
set xl [expr {-$PX}]
set xr [expr {$PX*$N}]
set yb [expr {-$PY}]
set yt [expr {$PY*$N}]
R m3 [expr {$xl-0.6}] [expr {$yb-0.6}] [expr {$xr+2.6}] [expr {$yb+2.2}]
R m3 [expr {$xl-0.6}] [expr {$yt-0.2}] [expr {$xr+2.6}] [expr {$yt+2.6}]
R m3 [expr {$xl-0.6}] [expr {$yb-0.6}] [expr {$xl+2.2}] [expr {$yt+2.6}]
R m3 [expr {$xr-0.2}] [expr {$yb-0.6}] [expr {$xr+2.6}] [expr {$yt+2.6}]
proc dummy {x y side} {
    R mimcap $x $y [expr {$x+2}] [expr {$y+2}]
    switch $side {
        W { set cc {0.2 0.2 0.82 1.8};  set v {-0.42 0.84 -0.1 1.16} }
        E { set cc {1.18 0.2 1.8 1.8};  set v {2.1 0.84 2.42 1.16} }
        S { set cc {0.2 0.2 1.8 0.82};  set v {0.84 -0.42 1.16 -0.1} }
        N { set cc {1.18 0.2 1.8 1.8};  set v {1.33 2.1 1.65 2.42} }
        NW { set cc {0.2 0.2 0.82 1.8}; set v {0.35 2.1 0.67 2.42} }
    }
    lassign $cc a b c d
    R mimcc [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}]
    R m4 [expr {$x+$a-0.005}] [expr {$y+$b-0.005}] [expr {$x+$c+0.005}] [expr {$y+$d+0.005}]
    lassign $v e f g h
    R via3 [expr {$x+$e}] [expr {$y+$f}] [expr {$x+$g}] [expr {$y+$h}]
    # join contact and via3 on met4
    set x1 [expr {min($a,$e)-0.005}]; set x2 [expr {max($c,$g)+0.005}]
    set y1 [expr {min($b,$f)-0.005}]; set y2 [expr {max($d,$h)+0.005}]
    if {$side in {N NW S}} { set x1 [expr {$e-0.005}]; set x2 [expr {$g+0.005}] }
    if {$side in {W E}} { set y1 [expr {$f-0.005}]; set y2 [expr {$h+0.005}] }
    R m4 [expr {$x+$x1}] [expr {$y+$y1}] [expr {$x+$x2}] [expr {$y+$y2}]
}
for {set c -1} {$c <= $N} {incr c} {
    dummy [expr {$PX*$c}] $yb S
    # on the north row, the contact keeps clear of the strap's half
    dummy [expr {$PX*$c}] $yt [expr {$c >= 0 && $c < $N && [half $c] eq "R" ? "NW" : "N"}]
}
# VCM shields over free halves: one over each pair of facing free halves,
# half a one over the free half of each edge column. Each lands by a via3 on
# the ring's south strip in the gap between two dummy units.
proc shield {x1 x2 xv} {
    global yb yt
    R m4 $x1 -1.5 $x2 [expr {$yt-0.5}]
    R m4 [expr {$xv-0.4}] [expr {$yb+1.4}] [expr {$xv+0.4}] -1.5
    R via3 [expr {$xv-0.16}] [expr {$yb+1.44}] [expr {$xv+0.16}] [expr {$yb+1.76}]
}
for {set b 1} {$b < $N-1} {incr b 2} {
    set x [expr {$PX*$b}]
    shield [expr {$x+1.305}] [expr {$x+$PX+0.695}] [expr {$x+2.9}]
}
shield -1.4 0.695 -0.8
shield [expr {$PX*($N-1)+1.305}] [expr {$PX*($N-1)+3.4}] [expr {$PX*($N-1)+2.9}]
for {set r 0} {$r < $N} {incr r} {
    dummy $xl [expr {$PY*$r}] W
    dummy $xr [expr {$PY*$r}] E
}

# ---------------------------------------------------------------- bottom plates
# met1 channel south of the ring, one bus per node; each column's tracks land
# on their buses by via1, and the left column's track goes on to the edge
set bnets {}
foreach side {P N} {
    foreach sub {A B C D} {
        foreach n [expr {$sub eq "D" ? {16 8 4 2 1 X} : {16 8 4 2 1}}] {
            lappend bnets B$side$sub$n
        }
    }
}
set ybus0 -5.0
set i 0
foreach net $bnets {
    set top [expr {$ybus0 - 0.4*$i}]
    set bot [expr {$top - 0.26}]
    set xs {}
    foreach key [array names trackx "*,$net"] {
        set c [lindex [split $key ,] 0]
        set tx $trackx($key)
        lappend xs $tx
        R m2 [expr {$tx-0.14}] [expr {$bot-0.05}] [expr {$tx+0.14}] $tracktop($key)
        R via1 [expr {$tx-0.13}] $bot [expr {$tx+0.13}] $top
    }
    set xs [lsort -real $xs]
    R m1 [expr {[lindex $xs 0]-0.16}] $bot [expr {[lindex $xs end]+0.16}] $top
    set ybus($net) $bot
    set xport($net) [lindex $xs 0]
    incr i
}
set yedge [expr {$ybus0 - 0.4*[llength $bnets] - 0.2}]
foreach net $bnets {
    set tx $xport($net)
    R m2 [expr {$tx-0.14}] $yedge [expr {$tx+0.14}] $ybus($net)
    P $net m2 [expr {$tx-0.14}] $yedge [expr {$tx+0.14}] [expr {$yedge+0.3}]
}

# ---------------------------------------------------------------- top plates
# met3 buses north of the ring; straps land by via3, risers leave by via3
# The buses of C and D (columns 4 to 11) lie south of the A and B buses. At
# N = 4 every subset samples in its own slot, so a VCM bus separates each
# subset's pair of buses from the next; side by side, two subsets' buses
# coupled by 1 to 4 fF and cost the range ends 0.3 LSB. The P and N buses of
# one subset may touch, because their charge is taken at the same instant.
# D lies south of C and B south of A, so that no C strap crosses a D bus and
# only the A strap of column 14 crosses a B bus. The risers of D, C and B
# still cross the buses north of them, on 0.3 um bus sections.
set tnets {TPD TND VCM TPC TNC VCM TPB TNB VCM TPA TNA}
# switch slices sit in the gaps between columns; gap g has its riser at 2.9 + 3.8 g
set slicegap {TPA 0 TPB 1 TPC 4 TPD 5 TNC 6 TND 7 RSTP 8 RSTN 9 TNA 13 TNB 14}
proc gapx {g} { return [expr {1.53 + 3.8*$g}] }
set ytb0 67.6
set j 0
foreach net $tnets {
    set y [expr {$ytb0 + 1.0*$j}]
    if {$net eq "VCM"} {
        R m3 [expr {$xl-0.6}] [expr {$yt+2.6}] [expr {$xl+0.2}] [expr {$y+0.6}]
        R m3 [expr {$xl-0.6}] $y [expr {$xr+1.2}] [expr {$y+0.6}]
        incr j
        continue
    }
    set xs {}
    for {set c 0} {$c < $N} {incr c} {
        lassign [column $c] side sub
        if {"T$side$sub" ne $net} continue
        set x [expr {$PX*$c}]
        # narrow strap over the north dummy row, beside that dummy's contact
        set x [expr {$x + ([half $c] eq "L" ? 0 : 1.0)}]
        R m4 [expr {$x+0.2}] [expr {$PY*($N-1)+1.5}] [expr {$x+0.8}] [expr {$y+0.6}]
        R via3 [expr {$x+0.34}] [expr {$y+0.14}] [expr {$x+0.66}] [expr {$y+0.46}]
        lappend xs [expr {$x+0.5}]
    }
    set rx [expr {[gapx [dict get $slicegap $net]] + 1.37}]
    lappend xs $rx
    set xs [lsort -real $xs]
    # 0.3 um wide between its via pads, so that the crossing risers of the
    # other slot's subsets overlap it little
    R m3 [expr {[lindex $xs 0]-0.35}] [expr {$y+0.15}] [expr {[lindex $xs end]+0.35}] [expr {$y+0.45}]
    foreach xv $xs { R m3 [expr {$xv-0.35}] $y [expr {$xv+0.35}] [expr {$y+0.6}] }
    R via3 [expr {$rx-0.16}] [expr {$y+0.14}] [expr {$rx+0.16}] [expr {$y+0.46}]
    P $net m3 [expr {[lindex $xs 0]-0.35}] $y [expr {[lindex $xs 0]+0.25}] [expr {$y+0.6}]
    set ytbus($net) $y
    incr j
}

# ---------------------------------------------------------------- switches
# switch row and lines clear of the eleven buses (the last ends at 78.2)
set Ysw 80.0
set Yl 85.0
# TCP and TCN each run between two VCM lines, away from the gate lines, so
# that a gate edge reaches both alike (the gate strips cross both)
set lines {VCM TCP VCM1 TCN VCM2 TOPG0 TOPG1 TOPG2 TOPG3 JOINP JOINN RSTG}
proc liney {name} { global Yl lines; return [expr {$Yl + 0.6*[lsearch $lines $name]}] }

# vertical met1 from a terminal at y0 up to its met2 line, via1 there
proc up {x1 x2 y0 name} {
    set y [liney $name]
    R m1 $x1 $y0 $x2 [expr {$y+0.32}]
    set xc [expr {($x1+$x2)/2.0}]
    R via1 [expr {$xc-0.13}] [expr {$y+0.02}] [expr {$xc+0.13}] [expr {$y+0.28}]
}
# an nfet with its gate poly at x+0.495, diffusion from y for w,
# source contact on the left and drain contact at dx
proc nfet {x y w {dx 0.91}} {
    R ndiff $x $y [expr {$x+$dx+0.23}] [expr {$y+$w}]
    R poly [expr {$x+0.495}] [expr {$y-0.13}] [expr {$x+0.645}] [expr {$y+$w+0.24}]
    foreach cx [list 0.06 $dx] {
        R li [expr {$x+$cx}] [expr {$y-0.02}] [expr {$x+$cx+0.17}] [expr {$y+$w+0.02}]
        R ndiffc [expr {$x+$cx}] [expr {$y+0.06}] [expr {$x+$cx+0.17}] [expr {$y+$w-0.06}]
        R mcon [expr {$x+$cx}] [expr {$y+0.06}] [expr {$x+$cx+0.17}] [expr {$y+$w-0.06}]
        R m1 [expr {$x+$cx-0.03}] $y [expr {$x+$cx+0.2}] [expr {$y+$w}]
    }
    # gate contact north of the diffusion
    set yc [expr {$y+$w+0.29}]
    R poly [expr {$x+0.405}] [expr {$yc-0.05}] [expr {$x+0.735}] [expr {$yc+0.22}]
    R li [expr {$x+0.485}] [expr {$yc-0.08}] [expr {$x+0.655}] [expr {$yc+0.25}]
    R polycont [expr {$x+0.485}] $yc [expr {$x+0.655}] [expr {$yc+0.17}]
    R mcon [expr {$x+0.485}] $yc [expr {$x+0.655}] [expr {$yc+0.17}]
    return [expr {$yc-0.06}]
}

foreach sub {A B C D} kk {0 1 2 3} {
    foreach side {P N} {
        set net T$side$sub
        set x [gapx [dict get $slicegap $net]]
        # top[k]: VCM | TOPGk | T
        set yg [nfet $x $Ysw 4.0]
        up [expr {$x-0.03}] [expr {$x+0.26}] $Ysw VCM
        up [expr {$x+0.44}] [expr {$x+0.74}] $yg TOPG$kk
        # join, mirrored: T | JOINs | TC
        set yg [nfet [expr {$x+1.6}] $Ysw 1.0]
        # its gate strip steps west, away from the TC strip
        R m1 [expr {$x+1.3}] $yg [expr {$x+1.6+0.72}] [expr {$yg+0.32}]
        up [expr {$x+1.3}] [expr {$x+1.6}] $yg JOIN$side
        up [expr {$x+1.6+0.88}] [expr {$x+1.6+1.17}] $Ysw TC$side
        # T: both inner contacts, a bar to the south and the via stack to met4
        R m1 [expr {$x+0.88}] [expr {$Ysw-0.6}] [expr {$x+1.11}] $Ysw
        R m1 [expr {$x+1.63}] [expr {$Ysw-0.6}] [expr {$x+1.86}] $Ysw
        R m1 [expr {$x+0.88}] [expr {$Ysw-0.6}] [expr {$x+1.86}] [expr {$Ysw-0.2}]
        R via1 [expr {$x+1.24}] [expr {$Ysw-0.53}] [expr {$x+1.5}] [expr {$Ysw-0.27}]
        R m2 [expr {$x+1.12}] [expr {$Ysw-0.65}] [expr {$x+1.62}] [expr {$Ysw-0.15}]
        R via2 [expr {$x+1.23}] [expr {$Ysw-0.54}] [expr {$x+1.51}] [expr {$Ysw-0.26}]
        R m3 [expr {$x+1.07}] [expr {$Ysw-0.7}] [expr {$x+1.67}] [expr {$Ysw-0.1}]
        R via3 [expr {$x+1.21}] [expr {$Ysw-0.56}] [expr {$x+1.53}] [expr {$Ysw-0.24}]
        R m4 [expr {$x+1.17}] $ytbus($net) [expr {$x+1.57}] [expr {$Ysw-0.1}]
    }
}
# tc_reset: VCM | RSTG | TC
foreach side {P N} {
    set x [gapx [dict get $slicegap RST$side]]
    set yg [nfet $x $Ysw 0.5 1.11]
    up [expr {$x-0.03}] [expr {$x+0.26}] $Ysw VCM
    up [expr {$x+0.44}] [expr {$x+0.74}] $yg RSTG
    up [expr {$x+1.08}] [expr {$x+1.37}] $Ysw TC$side
}
# the met2 lines, labelled at their west end
set xw [expr {[gapx 0]-0.6}]
set xe [expr {[gapx 14]+3.8}]
foreach name $lines {
    set y [liney $name]
    R m2 $xw $y [expr {$xe+0.2}] [expr {$y+0.3}]
    if {[string match VCM? $name]} {
        up [expr {$xe-0.32}] $xe [expr {[liney VCM]-0.1}] $name
    } else {
        P $name m2 $xw $y [expr {$xw+0.3}] [expr {$y+0.3}]
    }
}
R via1 [expr {$xe-0.29}] [expr {[liney VCM]+0.02}] [expr {$xe-0.03}] [expr {[liney VCM]+0.28}]
# VCM riser from the ring's north strip to the VCM line, in the gap east of column 10
set vx [expr {[gapx 10]+1.37}]
R via3 [expr {$vx-0.16}] [expr {$yt+2.1}] [expr {$vx+0.16}] [expr {$yt+2.42}]
R m4 [expr {$vx-0.3}] [expr {$yt+2.05}] [expr {$vx+0.3}] [expr {$Yl+0.5}]
R m3 [expr {$vx-0.35}] [expr {$Yl-0.2}] [expr {$vx+0.35}] [expr {$Yl+0.5}]
R via3 [expr {$vx-0.16}] [expr {$Yl-0.02}] [expr {$vx+0.16}] [expr {$Yl+0.3}]
R via2 [expr {$vx-0.14}] [expr {$Yl+0.01}] [expr {$vx+0.14}] [expr {$Yl+0.29}]
# substrate tap to VSS south of the switches
set ty [expr {$Ysw-1.8}]
R psubdiff [expr {$xw}] $ty [expr {$xe}] [expr {$ty+0.41}]
R li [expr {$xw}] $ty [expr {$xe}] [expr {$ty+0.41}]
R psubdiffcont [expr {$xw+0.12}] [expr {$ty+0.12}] [expr {$xe-0.12}] [expr {$ty+0.29}]
R mcon [expr {$xw+0.12}] [expr {$ty+0.12}] [expr {$xe-0.12}] [expr {$ty+0.29}]
R m1 [expr {$xw}] [expr {$ty+0.06}] [expr {$xe}] [expr {$ty+0.35}]
P VSS m1 $xw [expr {$ty+0.06}] [expr {$xw+0.3}] [expr {$ty+0.35}]

# ---------------------------------------------------------------- write
select top cell
expand

gds write $out/cdac_array.gds
if {[info exists ::env(LAYOUT_DRC)]} {
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set n [drc list count total]
    puts "DRC errors: $n"
    foreach {why boxes} [drc listall why] {
        puts "  [llength $boxes]  $why  [lrange [lindex $boxes 0] 0 3]"
    }
}
quit -noprompt
