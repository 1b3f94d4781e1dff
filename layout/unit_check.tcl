# One unit of cdac_array, drawn as in the array, extracted three ways by
# Magic, for the comparison with the kit's value in doc/cdac_array.md:
#   unit_pad     the unit with only its capm contact and met4 pad
#   unit_strap   the unit under its own strap, as every array unit is
#   unit_cross   the padded unit with a strap of another net (X) over its free
#                half, as the fault strap_over_c puts subset B over subset C
# make unit-check runs it and scripts/unit_check.py prints the table.

set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout/unit"}]
file mkdir $out
cd $out
drc off
snap internal

proc R {layer x1 y1 x2 y2} {
    box values [expr {round($x1*200)}] [expr {round($y1*200)}] \
               [expr {round($x2*200)}] [expr {round($y2*200)}]
    paint $layer
}
proc P {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
# the unit of the array (left-contact column): plate, capm, contact, via2 landing
proc unit {} {
    R m3 -0.2 -0.2 2.2 2.45
    R mimcap 0 0 2 2
    R mimcc 0.2 0.2 0.9 1.8
    R via2 -0.06 2.1 0.22 2.38
    R m2 -0.06 -1.0 0.22 2.43
    P BOT m2 -0.06 -1.0 0.22 -0.7
}

foreach variant {pad strap cross} {
    load unit_$variant -force
    unit
    switch $variant {
        pad   { R m4 0.195 0.195 0.905 1.805 ; P TOP m4 0.195 0.195 0.905 1.805 }
        strap { R m4 0.195 -1.805 0.905 3.805 ; P TOP m4 0.195 3.5 0.905 3.805 }
        cross {
            R m4 0.195 0.195 0.905 1.805 ; P TOP m4 0.195 0.195 0.905 1.805
            R m4 1.305 -1.805 2.6 3.805 ; P X m4 1.305 3.5 2.6 3.805
        }
    }
    select top cell
    extract style ngspice()
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o unit_$variant.spice
}
quit -noprompt
