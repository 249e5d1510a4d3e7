#!/usr/bin/env tclsh
# Types out cells/trimdac.spice: five binary groups of unit capacitors a side, each with its
# NAND3 decode, inverter and two plate switches. Run from the project root.

if {$argc != 0} {
    puts stderr "usage: tclsh scripts/trimdac.tcl  (writes cells/trimdac.spice)"
    exit 2
}

proc junctions {width} {
    set area [format %.2f [expr {$width * 0.34}]]
    set perimeter [format %.2f [expr {2 * ($width + 0.34)}]]
    return "as=${area}p ad=${area}p ps=${perimeter}u pd=${perimeter}u"
}

proc nmos {name drain gate source width} {
    return "XM$name $drain $gate $source vss sg13_lv_nmos w=${width}u l=0.13u ng=1 [junctions $width]"
}

proc pmos {name drain gate source width} {
    return "XM$name $drain $gate $source vdd sg13_lv_pmos w=${width}u l=0.13u ng=1 [junctions $width]"
}

set lines {}
lappend lines "* Typed out by scripts/trimdac.tcl; edit the script, not this file."
lappend lines ".subckt trimdac vdd vss vgp vgn phi2 s m0 m1 m2 m3 m4 vtrh"
lappend lines ""
lappend lines "* UNIT"
lappend lines "* 2.25 um square is 7.95 fF in the kit's model. Stepped by VTRH (148 mV typical, made"
lappend lines "* from the bias current and independent of VDD) it moves the held output about 1.15 mV."
lappend lines ""
lappend lines "* SIGN"
lappend lines [nmos signn sb s vss 0.5]
lappend lines [pmos signp sb s vdd 1]

foreach {side top select label} {p vgp s "VGP SIDE, STEPPED WHEN S IS HIGH" n vgn sb "VGN SIDE, STEPPED WHEN S IS LOW"} {
    lappend lines ""
    lappend lines "* $label"
    for {set bit 0} {$bit < 5} {incr bit} {
        set plate plate$side$bit
        set up up$side$bit
        set down down$side$bit
        lappend lines "* bit $bit"
        for {set unit 1} {$unit <= (1 << $bit)} {incr unit} {
            lappend lines "XC$side${bit}u$unit $top $plate cap_cmim w=2.25u l=2.25u"
        }
        lappend lines [nmos nand$side${bit}a $down phi2 stack$side${bit}a 0.5]
        lappend lines [nmos nand$side${bit}b stack$side${bit}a $select stack$side${bit}b 0.5]
        lappend lines [nmos nand$side${bit}c stack$side${bit}b m$bit vss 0.5]
        lappend lines [pmos nand$side${bit}d $down phi2 vdd 0.5]
        lappend lines [pmos nand$side${bit}e $down $select vdd 0.5]
        lappend lines [pmos nand$side${bit}f $down m$bit vdd 0.5]
        # a falling phi2 would pull the floating stack nodes, and the lightly loaded inverter
        # outputs, past the rails without these
        lappend lines "XCstack$side${bit}a stack$side${bit}a vss cap_cmim w=3u l=3u"
        lappend lines "XCstack$side${bit}b stack$side${bit}b vss cap_cmim w=3u l=3u"
        lappend lines [nmos inv$side${bit}n $up $down vss 0.3]
        lappend lines [pmos inv$side${bit}p $up $down vdd 0.6]
        lappend lines "XCup$side$bit $up vss cap_cmim w=3u l=3u"
        # the 127 fF group gets wider plate switches to keep its step under a nanosecond
        set width [expr {$bit == 4 ? 1 : 0.5}]
        lappend lines [nmos step$side$bit $plate $up vtrh $width]

        # The virtual ground dips by a fifth of the left plate's step at the start of track, and a
        # weakly held plate follows it below ground, past the rest device's gate-drain limit. The
        # three large groups are held hard.
        set rest [expr {$bit == 4 ? 4 : ($bit == 3 ? 2 : ($bit == 2 ? 1 : 0.5))}]
        lappend lines [nmos rest$side$bit $plate $down vss $rest]
    }
}
lappend lines ""
lappend lines ".ends"

set file [open cells/trimdac.spice w]
puts $file [join $lines \n]
close $file
