# OTA AND CMFB SIZES
# device {type total_w l fingers}, in um, as in cells/ota.spice and cells/cmfb.spice
array set size {
    ota.rateinvn     {n 0.3  0.13 1}
    ota.rateinvp     {p 0.6  0.13 1}
    ota.rateswitch   {p 0.5  0.13 1}
    ota.tail         {p 16   1    8}
    ota.input        {p 48   0.35 12}
    ota.load         {n 8    2    4}
    ota.sense        {c 13   13}
    ota.cross        {n 0.5  8    1}
    ota.drive        {n 9    2    5}
    ota.push         {p 20   1    10}
    ota.couple       {c 28   28}
    ota.replica      {n 1.8  2    1}
    ota.replicadiode {p 2    1    1}
    ota.reference    {c 26   26}
    ota.out          {c 48   48}
    ota.cc           {c 52   52}
    ota.null         {r 0.5  11}
    ota.slow         {r 0.5  10}
    cmfb.sense       {c 5.6  5.6}
    cmfb.refresh     {c 9.8  9.8}
    cmfb.switchn     {n 0.3  0.13 1}
    cmfb.switchp     {p 0.6  0.13 1}
}

# SETUP
set out_dir build/layout
file mkdir $out_dir
cd $out_dir
# Stale cells on disk would be read in place of fresh ones.
foreach stale [glob -nocomplain *.mag core_magic.gds] { file delete $stale }
load core
units microns
snap internal

# GEOMETRY HELPERS
proc grid {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via k joins metal k and metal k+1. Painted contact areas include the cut border.
proc via_half {k} {
    switch $k { 5 { return 0.31 } 6 { return 0.95 } default { return 0.1 } }
}

# Vias stepped along y from metal top down to metal bottom, starting at (x, y) and moving by
# dir (1 up, -1 down). Returns the centre of the last via, where metal bottom continues.
proc chain {x y dir top bottom} {
    set position $y
    set previous {}
    for {set m $top} {$m > $bottom} {incr m -1} {
        set k [expr {$m - 1}]
        set h [via_half $k]
        set centre [expr {$position + $dir * $h}]
        square via$k $x $centre $h
        if {$previous ne {}} {
            lassign $previous pc ph
            set margin [expr {$m == 6 ? 0.32 : 0.05}]
            set wide [expr {max($h, $ph) + $margin}]
            if {$m == 6} { set wide [expr {max($wide, 0.95)}] }
            set lo [expr {min($pc, $centre) - max($h, $ph) - $margin}]
            set hi [expr {max($pc, $centre) + max($h, $ph) + $margin}]
            rect metal$m [expr {$x - $wide}] $lo [expr {$x + $wide}] $hi
        }
        set previous [list $centre $h]
        set position [expr {$centre + $dir * ($h + 0.25)}]
    }
    set last [lindex $previous 0]
    rect metal$bottom [expr {$x - 0.15}] [expr {$last - 0.15}] [expr {$x + 0.15}] [expr {$last + 0.15}]
    return $last
}

# DEVICE CELLS
proc make_cell {type params} {
    set p [dict merge [sg13g2::${type}_defaults] $params]
    set p [sg13g2::${type}_check $p]
    set name ${type}_[magic::get_gencell_hash $p]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        sg13g2::${type}_draw $p
        property library sg13g2
        property gencell $type
        property parameters $p
        popstack
    }
    return $name
}

proc cell_labels {name} {
    global label_cache
    if {[info exists label_cache($name)]} { return $label_cache($name) }
    set found [dict create]
    pushstack $name
    set count [port last]
    for {set i 1} {$i <= $count} {incr i} {
        if {[catch {port $i name} label]} { continue }
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        dict set found $label [list $x1 $y1]
    }
    popstack
    set label_cache($name) $found
    return $found
}

proc place {cell instance x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify [string map {/ _} $instance]
}

# Every device returns {left right bottom top} relative to its origin and its pins as
# {net x y dir}: dir 1 runs to the channel above the row, -1 to the one below.

# The guard ring sits 0.8 um further out than the generator's own spacing, which leaves room
# for the pSD rules at the gate ends, for a Via1 below the gate contacts and for one above
# narrow fingers. The generator's own Via1 pads on the gates, and on fingers under 1 um, crowd
# the neighbouring Metal2, so ours replace them.
proc fet_cell {instance kind finger l nf joined} {
    set type [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set narrow [expr {$finger < 1.0}]
    set params [list w $finger l $l nf $nf guard 1 conn_gates $joined topc 0 botc 1 viagate 0 set_y_to_guard 0.8]
    if {$narrow} { lappend params viasrc 0 viadrn 0 }
    set cell [make_cell $type $params]
    set labels [cell_labels $cell]
    lassign [cellname list property $cell FIXED_BBOX] rx1 ry1 rx2 ry2
    set d [expr {$nf == 1 ? "D" : "D0"}]
    set s [expr {$nf == 1 ? "S" : "S1"}]
    set g [expr {$joined || $nf == 1 ? "G" : "G0"}]
    foreach key [list $d $s $g] {
        if {![dict exists $labels $key]} { error "$instance: no $key among $labels" }
    }
    lassign [dict get $labels $d] first strip_y
    set pitch [expr {[lindex [dict get $labels $s] 0] - $first}]
    set via_y [expr {$narrow ? $strip_y + $finger / 2.0 + 0.3 : $strip_y}]
    lassign [dict get $labels $g] gx gy
    if {$ry2 < $via_y + 0.5 || $ry1 > $gy - 0.8} { error "$instance: guard ring too close" }
    set extent [list [expr {$rx1 - 0.5}] [expr {$rx2 + 0.35}] [expr {$ry1 - 0.35}] [expr {$ry2 + 0.35}]]
    return [list $cell $extent $first $pitch $strip_y $via_y $gx $gy $rx1]
}

# One transistor: drain on the even strips, source on the odd ones, all gates joined.
proc mos {instance kind w l nf nets} {
    lassign $nets drain gate source body
    set finger [grid [expr {double($w) / $nf}]]
    lassign [fet_cell $instance $kind $finger $l $nf 1] cell extent first pitch strip_y via_y gx gy ring_x
    set strip_nets {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strip_nets [expr {$i % 2 == 0 ? $drain : $source}] }
    return [list $cell $instance $extent \
        [list fets $first $pitch $strip_y $via_y $strip_nets [list $gx] $gy [list $gate] $ring_x $body]]
}

# Transistors that share source, body, finger width and length in one guard ring. Each drain
# strip serves the two fingers beside it, or one at either end. groups gives the drain and gate
# of every drain strip from left to right.
proc matched {instance kind finger l source body groups} {
    set total [expr {2 * ([llength $groups] - 1)}]
    lassign [fet_cell $instance $kind $finger $l $total 0] cell extent first pitch strip_y via_y gx gy ring_x
    set strip_nets {}
    set gate_nets {}
    set gate_xs {}
    set i 0
    foreach group $groups {
        lassign $group drain gate
        if {$i > 0} { lappend strip_nets $source }
        lappend strip_nets $drain
        set served [expr {$i == 0 || $i == [llength $groups] - 1 ? 1 : 2}]
        for {set k 0} {$k < $served} {incr k} { lappend gate_nets $gate }
        incr i
    }
    for {set f 0} {$f < $total} {incr f} { lappend gate_xs [expr {$first + ($f + 0.5) * $pitch}] }
    return [list $cell $instance $extent \
        [list fets $first $pitch $strip_y $via_y $strip_nets $gate_xs $gy $gate_nets $ring_x $body]]
}

# Devices from the size table laid out by a pattern of letters, one a drain strip. A letter
# names a device as {key drain gate source body}, and the fingers it gets must be its own.
proc sized_matched {instance devices pattern} {
    global size
    set groups {}
    set count [dict create]
    set last [expr {[llength $pattern] - 1}]
    set i 0
    foreach letter $pattern {
        lassign [dict get $devices $letter] key drain gate source body
        lappend groups [list $drain $gate]
        dict incr count $letter [expr {$i == 0 || $i == $last ? 1 : 2}]
        incr i
    }
    set shape {}
    dict for {letter device} $devices {
        lassign $device key drain gate source body
        lassign $size($key) kind w l nf
        if {[dict get $count $letter] != $nf} { error "$instance: $key has $nf fingers, the pattern gives [dict get $count $letter]" }
        set this [list $kind [grid [expr {double($w) / $nf}]] $l $source $body]
        if {$shape ne {} && $this ne $shape} { error "$instance: $key differs from its neighbours in $this" }
        set shape $this
    }
    lassign $shape kind finger l source body
    return [matched $instance $kind $finger $l $source $body $groups]
}

# A pair alternates its drain strips, which gives ABBA order for an even count of fingers.
proc sized_pair {key instance nets_a nets_b} {
    global size
    set nf [lindex $size($key) 3]
    set pattern {}
    for {set i 0} {$i <= $nf} {incr i} { lappend pattern [expr {$i % 2 ? "b" : "a"}] }
    return [sized_matched $instance [dict create a [list $key {*}$nets_a] b [list $key {*}$nets_b]] $pattern]
}

proc res {instance w l nets} {
    lassign $nets end1 end2 body
    set cell [make_cell rppd [list w $w l $l bar 0 guard 1]]
    set labels [cell_labels $cell]
    lassign [cellname list property $cell FIXED_BBOX] rx1 ry1 rx2 ry2
    lassign [dict get $labels R1] x1 y1
    lassign [dict get $labels R2] x2 y2
    return [list $cell $instance [list [expr {$rx1 - 0.5}] [expr {$rx2 + 0.35}] [expr {$ry1 - 0.35}] [expr {$ry2 + 0.35}]] \
        [list ends $x1 $y1 $end1 $x2 $y2 $end2 ring $rx1 $body]]
}

# Top plate first, as in the schematic. The top plate leaves upward unless flip is set. The
# generator's own limit of 30 um a side is lifted: the kit's rule is on the area (MIM.g).
proc cap {instance w l nets {flip 0}} {
    set cell [make_cell cap_cmim [list w $w l $l wmax 60 lmax 60]]
    set bx [expr {$w / 2.0 + 0.6}]
    set by [expr {$l / 2.0 + 0.6}]
    set dir [expr {$flip ? -1 : 1}]
    set extent [list [expr {-$bx - 0.3}] [expr {$bx + 0.3}] [expr {-$by - ($flip ? 4.6 : 3.0)}] [expr {$by + ($flip ? 3.0 : 4.6)}]]
    return [list $cell $instance $extent [list plates $w $l $dir {*}$nets]]
}

# Draws a device at (x, y) and returns its pins.
proc draw {device x y} {
    lassign $device cell instance extent spec
    place $cell $instance $x $y
    set pins {}
    switch [lindex $spec 0] {
        fets {
            lassign $spec - first pitch strip_y via_y strip_nets gate_xs gy gate_nets ring_x body
            set i 0
            foreach net $strip_nets {
                set sx [expr {$x + $first + $i * $pitch}]
                if {$via_y != $strip_y} {
                    rect metal1 [expr {$sx - 0.11}] [expr {$y + $strip_y}] [expr {$sx + 0.11}] [expr {$y + $via_y + 0.15}]
                    square via1 $sx [expr {$y + $via_y}] 0.1
                    rect metal2 [expr {$sx - 0.1}] [expr {$y + $via_y - 0.15}] [expr {$sx + 0.1}] [expr {$y + $via_y + 0.15}]
                }
                lappend pins [list $net $sx [expr {$y + $via_y}] 1]
                incr i
            }
            set gvia [expr {$y + $gy - 0.4}]
            foreach gx $gate_xs net $gate_nets {
                rect metal1 [expr {$x + $gx - 0.11}] [expr {$y + $gy}] [expr {$x + $gx + 0.11}] [expr {$gvia - 0.15}]
                square via1 [expr {$x + $gx}] $gvia 0.1
                rect metal2 [expr {$x + $gx - 0.1}] [expr {$gvia - 0.15}] [expr {$x + $gx + 0.1}] [expr {$gvia + 0.15}]
                lappend pins [list $net [expr {$x + $gx}] $gvia -1]
            }
            lappend pins [ring_pin_at $x $y $ring_x $body]
        }
        ends {
            lassign $spec - x1 y1 end1 x2 y2 end2 - ring_x body
            lappend pins [list $end1 [expr {$x + $x1}] [expr {$y + $y1}] 1]
            lappend pins [list $end2 [expr {$x + $x2}] [expr {$y + $y2}] -1]
            lappend pins [ring_pin_at $x $y $ring_x $body]
        }
        plates {
            lassign $spec - w l dir top bottom
            lappend pins [list $top $x [cap_top $x $y $l $dir] $dir]
            lappend pins [list $bottom $x [cap_bottom $x $y $l [expr {-$dir}]] [expr {-$dir}]]
        }
    }
    return $pins
}

proc ring_pin_at {x y ring_x net} {
    set px [expr {$x + $ring_x - 0.05}]
    rect metal1 [expr {$px - 0.15}] [expr {$y - 0.15}] [expr {$px + 0.15}] [expr {$y + 0.15}]
    square via1 $px $y 0.1
    rect metal2 [expr {$px - 0.15}] [expr {$y - 0.15}] [expr {$px + 0.15}] [expr {$y + 0.15}]
    return [list $net $px $y 1]
}

# The top plate leaves on a TopMetal1 tab beyond the bottom plate and steps down to Metal2.
proc cap_top {x y l dir} {
    set inner [expr {$l / 2.0 - 0.2}]
    set edge [expr {$l / 2.0 + 0.6}]
    rect metal6 [expr {$x - 0.82}] [expr {$y + $dir * ($inner - 1.0)}] [expr {$x + 0.82}] [expr {$y + $dir * ($edge + 0.7 + 0.62 + 0.32)}]
    return [chain $x [expr {$y + $dir * ($edge + 0.7)}] $dir 6 2]
}

proc cap_bottom {x y l dir} {
    set edge [expr {$l / 2.0 + 0.6}]
    rect metal5 [expr {$x - 0.15}] [expr {$y + $dir * ($edge - 0.3)}] [expr {$x + 0.15}] [expr {$y + $dir * ($edge + 0.5)}]
    return [chain $x [expr {$y + $dir * ($edge + 0.2)}] $dir 5 2]
}

# SAMPLING CAPACITOR ARRAY
# Six columns by seven rows of units at 10.9 um pitch. The outer ring and the middle row are
# dummies with both plates on vss, and the active rows run p, n, dummy, n, p from the bottom, so
# both sides share one centroid. Each active row has one dummy row beside it, so that vgp and vgn
# carry the same capacitance to vss, because a difference there turns the gap between output and
# input common mode into differential offset. Within a row the bottom plates merge on Metal5 and
# the top plates on a TopMetal1 strap. Each side joins its two rows on TopMetal2 and on Metal4.
set unit_pitch 10.9

proc cs_array {x0 y0} {
    global unit_pitch
    set p $unit_pitch
    set cell [make_cell cap_cmim {w 9.1 l 9.1}]
    for {set i 0} {$i < 6} {incr i} {
        for {set j 0} {$j < 7} {incr j} {
            place $cell cs_${i}_$j [expr {$x0 + $i * $p}] [expr {$y0 + $j * $p}]
        }
    }
    set cx [lmap i {0 1 2 3 4 5} {expr {$x0 + $i * $p}}]
    set cy [lmap j {0 1 2 3 4 5 6} {expr {$y0 + $j * $p}}]
    set gap [expr {$p / 2.0}]
    set plate 5.15
    lassign $cx c0 c1 c2 c3 c4 c5
    lassign $cy r0 r1 r2 r3 r4 r5 r6
    set active [list $r1 $r2 $r4 $r5]
    set dummies [list $r0 $r3 $r6]

    # bottom plates
    foreach r $active {
        rect metal5 [expr {$c1 - $plate}] [expr {$r - $plate}] [expr {$c4 + $plate}] [expr {$r + $plate}]
    }
    foreach r $dummies {
        rect metal5 [expr {$c0 - $plate}] [expr {$r - $plate}] [expr {$c5 + $plate}] [expr {$r + $plate}]
    }
    foreach c [list $c0 $c5] {
        rect metal5 [expr {$c - $plate}] [expr {$r0 - $plate}] [expr {$c + $plate}] [expr {$r6 + $plate}]
    }

    # top plates
    foreach r $active {
        rect metal6 $c1 [expr {$r - 1.0}] $c4 [expr {$r + 1.0}]
    }
    foreach r $dummies {
        rect metal6 $c0 [expr {$r - 1.0}] $c5 [expr {$r + 1.0}]
    }
    foreach c [list $c0 $c5] {
        rect metal6 [expr {$c - 1.0}] $r0 [expr {$c + 1.0}] $r6
    }

    # dummy top plates to the dummy bottom plates
    foreach r $dummies {
        square via5 [expr {$c0 + $gap}] $r 0.31
        square via5 [expr {$c4 + $gap}] $r 0.31
    }

    # exits above the array, each line spanning every active row so that both sides see the same
    set exit [expr {$r6 + $plate + 1.5}]
    set vgp_x [expr {$c1 + $gap}]
    set vgn_x [expr {$c3 + $gap}]
    set vss_x [expr {$c2 + $gap}]
    set pins {}

    rect metal7 [expr {$vgp_x - 1.0}] [expr {$r1 - 1.0}] [expr {$vgp_x + 1.0}] [expr {$exit + 2.0}]
    square via6 $vgp_x $r1 0.95
    square via6 $vgp_x $r5 0.95
    lappend pins [list vgp $vgp_x [chain $vgp_x [expr {$exit - 0.05}] 1 7 2] 1]

    rect metal7 [expr {$vgn_x - 1.0}] [expr {$r1 - 1.0}] [expr {$vgn_x + 1.0}] [expr {$exit + 2.0}]
    square via6 $vgn_x $r2 0.95
    square via6 $vgn_x $r4 0.95
    lappend pins [list vgn $vgn_x [chain $vgn_x [expr {$exit - 0.05}] 1 7 2] 1]

    rect metal4 [expr {$c1 - 0.15}] [expr {$r1 - 0.15}] [expr {$c1 + 0.15}] [expr {$exit + 0.3}]
    square via4 $c1 $r1 0.1
    square via4 $c1 $r5 0.1
    lappend pins [list leftp $c1 [chain $c1 [expr {$exit - 0.15}] 1 4 2] 1]

    rect metal4 [expr {$c4 - 0.15}] [expr {$r1 - 0.15}] [expr {$c4 + 0.15}] [expr {$exit + 0.3}]
    square via4 $c4 $r2 0.1
    square via4 $c4 $r4 0.1
    lappend pins [list leftn $c4 [chain $c4 [expr {$exit - 0.15}] 1 4 2] 1]

    rect metal4 [expr {$vss_x - 0.15}] [expr {$r6 - 0.15}] [expr {$vss_x + 0.15}] [expr {$exit + 0.3}]
    square via4 $vss_x $r6 0.1
    lappend pins [list vss $vss_x [chain $vss_x [expr {$exit - 0.15}] 1 4 2] 1]
    return $pins
}

proc array_device {} {
    global unit_pitch
    set width [expr {5 * $unit_pitch}]
    set height [expr {6 * $unit_pitch}]
    return [list {} cs [list -5.65 [expr {$width + 5.65}] -5.65 [expr {$height + 12.5}]] [list array]]
}

# ROWS AND CHANNELS
# Rows are stacked upward. Below each row lies a channel for its downward pins and above it one
# for its upward pins, so drops from neighbouring rows never meet. Channel tracks are Metal3 at
# 0.6 um pitch. Drops are Metal2, with a via only at their own track.
set track_pitch 0.6

proc pin_dirs {device} {
    lassign $device cell instance extent spec
    switch [lindex $spec 0] {
        fets {
            lassign $spec - first pitch strip_y via_y strip_nets gate_xs gy gate_nets ring_x body
            set list [list [list $body 1]]
            foreach net $strip_nets { lappend list [list $net 1] }
            foreach net $gate_nets { lappend list [list $net -1] }
            return $list
        }
        ends {
            lassign $spec - x1 y1 end1 x2 y2 end2 - ring_x body
            return [list [list $end1 1] [list $end2 -1] [list $body 1]]
        }
        plates {
            lassign $spec - w l dir top bottom
            return [list [list $top $dir] [list $bottom [expr {-$dir}]]]
        }
        array { return {{vgp 1} {vgn 1} {leftp 1} {leftn 1} {vss 1}} }
    }
}

proc unique_nets {devices dir} {
    set nets {}
    foreach device $devices {
        foreach pair [pin_dirs $device] {
            lassign $pair net d
            if {$d == $dir && [lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
    return $nets
}

set channels {}
set right_edge 0
set riser_pitch 0.6

# A net whose channels are at most five neighbours is joined where it lies: by a Metal2 riser
# in the gap after its first device where it uses both channels of a row, and by a jumper
# between the facing channels of two rows. Other nets go to the columns.
proc local_join {net} {
    global net_channels
    set list [dict get $net_channels $net]
    if {[llength $list] > 5} { return 0 }
    return [expr {[lindex $list end] - [lindex $list 0] == [llength $list] - 1}]
}

proc local_nets {devices row} {
    global net_channels
    set local {}
    foreach net [unique_nets $devices 1] {
        if {[local_join $net] && [lsearch [dict get $net_channels $net] [expr {2 * $row}]] >= 0} {
            lappend local $net
        }
    }
    return $local
}

# The virtual grounds take the top tracks of a channel, each between two vss tracks, so that
# no other net couples into them. The extra vss tracks reach the vss column.
proc shielded {nets} {
    set quiet {}
    set grounds {}
    foreach net $nets {
        if {$net in {vgp vgn}} { lappend grounds $net } elseif {$net ne "vss"} { lappend quiet $net }
    }
    if {$grounds eq {}} { return $nets }
    lappend quiet vss
    foreach net $grounds { lappend quiet $net vss }
    return $quiet
}

# The boosted nodes and the first-stage outputs take the tracks nearest the row, to keep their
# drops short.
proc nearest_first {nets} {
    set near {}
    set far {}
    foreach net $nets {
        if {[regexp {/(boost|top|bottom|control)$|^first[pn]$|^ota/(zero|null)[pn]$} $net]} { lappend near $net } else { lappend far $net }
    }
    return [concat $near $far]
}

# The two nets of a differential pair take neighbouring tracks with vss on either side, so that
# both couple to the same nets. A pair apart, or a common-mode net beside one side only, turned
# differential output into common-mode drift in hold.
set twins {outp outn firstp firstn pgatep pgaten zerop zeron}

proc twin_of {net} {
    global twins
    set i [lsearch $twins $net]
    if {$i < 0} { return {} }
    return [lindex $twins [expr {$i ^ 1}]]
}

proc paired {nets} {
    set placed {}
    foreach net $nets {
        set twin [twin_of $net]
        if {$twin eq {}} {
            if {$net ne "vss" || [lindex $placed end] ne "vss"} { lappend placed $net }
            continue
        }
        if {$net in $placed} { continue }
        if {[lindex $placed end] ne "vss"} { lappend placed vss }
        lappend placed $net
        if {$twin in $nets} { lappend placed $twin }
        lappend placed vss
    }
    return $placed
}

proc stack_row {x0 cursor devices row} {
    global channels track_pitch right_edge riser_pitch
    set down [paired [shielded [lreverse [nearest_first [unique_nets $devices -1]]]]]
    set up [paired [shielded [nearest_first [unique_nets $devices 1]]]]
    set local [local_nets $devices $row]
    set down_base [expr {$cursor + 0.8}]
    set row_bottom [expr {$down_base + [llength $down] * $track_pitch + 0.6}]

    # every device is centred on the middle of the tallest one
    set tallest 0
    foreach device $devices {
        lassign [lindex $device 2] left right bottom top
        if {$top - $bottom > $tallest} {
            set tallest [expr {$top - $bottom}]
            set middle [expr {($top + $bottom) / 2.0}]
        }
    }
    set low 0
    set high 0
    foreach device $devices {
        lassign [lindex $device 2] left right bottom top
        set shift [expr {$middle - ($top + $bottom) / 2.0}]
        set low [expr {min($low, $bottom + $shift)}]
        set high [expr {max($high, $top + $shift)}]
    }
    set y [grid [expr {$row_bottom - $low}]]

    set x $x0
    set pins {}
    set risers {}
    foreach device $devices {
        lassign [lindex $device 2] left right bottom top
        set x [grid [expr {$x - $left}]]
        set dy [grid [expr {$y + $middle - ($top + $bottom) / 2.0}]]
        if {[lindex $device 3 0] eq "array"} {
            lappend pins {*}[cs_array $x $dy]
        } else {
            lappend pins {*}[draw $device $x $dy]
        }
        set x [expr {$x + $right}]
        foreach pair [pin_dirs $device] {
            set net [lindex $pair 0]
            if {[lsearch $local $net] < 0} { continue }
            set local [lsearch -all -inline -not -exact $local $net]
            set x [expr {$x + $riser_pitch}]
            lappend risers [list $net [grid $x]]
        }
        set x [expr {$x + 2.0}]
    }
    set right_edge [expr {max($right_edge, $x)}]
    set up_base [expr {$y + $high + 0.8}]
    lappend channels [list $down_base $down -1 $pins $risers]
    lappend channels [list $up_base $up 1 $pins $risers]
    puts [format "row at %.1f: %.1f um wide, %.1f um tall, tracks %d below and %d above, %d risers" \
        $y [expr {$x - $x0}] [expr {$high - $low}] [llength $down] [llength $up] [llength $risers]]
    return [expr {$up_base + [llength $up] * $track_pitch + 0.6}]
}

# Each channel's tracks are placed and every pin is dropped to its track. Risers join the two
# channels of a row, jumpers the facing channels of neighbouring rows, and nets found in more
# channels are joined by Metal2 columns right of the rows, 1 um apart to keep their coupling down.
proc free_x {start obstacles} {
    for {set step 0} {$step < 400} {incr step} {
        set x [grid [expr {$start + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.1}]]
        set clear 1
        foreach other $obstacles {
            if {abs($x - $other) < 0.45} { set clear 0; break }
        }
        if {$clear} { return $x }
    }
    error "no free place for a jumper near $start"
}

proc route {ports top} {
    global channels track_pitch right_edge twins columns
    set tracks [dict create]
    set riser_ends [dict create]
    set obstacles [dict create]
    set index 0
    foreach channel $channels {
        lassign $channel base nets dir pins risers
        set row [expr {$index / 2}]
        dict set obstacles $index {}
        set span {}
        foreach pin $pins {
            if {[lindex $pin 3] == $dir} { lappend span [lindex $pin 1] }
        }
        set shield 0
        foreach net [concat vgp vgn $twins] {
            if {$net in $nets} { set shield 1 }
        }
        set i 0
        foreach net $nets {
            set ty [grid [expr {$base + ($i + 0.5) * $track_pitch}]]
            set xs {}
            foreach pin $pins {
                lassign $pin pnet px py pdir
                if {$pnet ne $net || $pdir != $dir} { continue }
                rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [expr {$ty + $dir * 0.15}]
                square via2 $px $ty 0.1
                lappend xs $px
                dict lappend obstacles $index $px
            }
            foreach riser $risers {
                lassign $riser rnet rx
                if {$rnet ne $net} { continue }
                square via2 $rx $ty 0.1
                lappend xs $rx
                dict lappend riser_ends [list $row $rx] $ty
            }
            if {$shield && $net eq "vss"} {
                lappend xs [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span]
            }
            dict lappend tracks $net [list $index $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            incr i
        }
        foreach riser $risers { dict lappend obstacles $index [lindex $riser 1] }
        incr index
    }

    dict for {key ends} $riser_ends {
        set rx [lindex $key 1]
        rect metal2 [expr {$rx - 0.1}] [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] \
            [expr {$rx + 0.1}] [expr {[tcl::mathfunc::max {*}$ends] + 0.15}]
    }
    # jumpers between the up channel of one row and the down channel of the next
    set joined {}
    dict for {net list} $tracks {
        if {[llength $list] < 2 || ![local_join $net]} { continue }
        lappend joined $net
        set list [lsort -integer -index 0 $list]
        for {set i 0} {$i < [llength $list] - 1} {incr i} {
            lassign [lindex $list $i] c1 y1 a1 b1
            lassign [lindex $list [expr {$i + 1}]] c2 y2 a2 b2
            if {$c1 % 2 != 1} { continue }
            set x [free_x [expr {($a1 + $b1 + $a2 + $b2) / 4.0}] [concat [dict get $obstacles $c1] [dict get $obstacles $c2]]]
            dict lappend obstacles $c1 $x
            dict lappend obstacles $c2 $x
            square via2 $x $y1 0.1
            square via2 $x $y2 0.1
            rect metal2 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
            lset list $i [list $c1 $y1 [expr {min($a1, $x)}] [expr {max($b1, $x)}]]
            lset list [expr {$i + 1}] [list $c2 $y2 [expr {min($a2, $x)}] [expr {max($b2, $x)}]]
        }
        dict set tracks $net $list
    }

    # Both nets of a pair start their tracks at the same x in every channel, or the side placed
    # on the left would carry the longer lines to the columns. The virtual grounds, joined where
    # they lie, end at the same x too.
    foreach {first second} [concat $twins vgp vgn] {
        if {![dict exists $tracks $first] || ![dict exists $tracks $second]} { continue }
        set local [expr {$first in $joined && $second in $joined}]
        if {!$local && ($first in $joined || $second in $joined)} { continue }
        set list_a [dict get $tracks $first]
        set list_b [dict get $tracks $second]
        for {set i 0} {$i < [llength $list_a]} {incr i} {
            lassign [lindex $list_a $i] channel ya xa1 xa2
            set j [lsearch -index 0 $list_b $channel]
            if {$j < 0} { continue }
            lassign [lindex $list_b $j] - yb xb1 xb2
            set start [expr {min($xa1, $xb1)}]
            if {$local} {
                set xa2 [expr {max($xa2, $xb2)}]
                set xb2 $xa2
            }
            lset list_a $i [list $channel $ya $start $xa2]
            lset list_b $j [list $channel $yb $start $xb2]
        }
        dict set tracks $first $list_a
        dict set tracks $second $list_b
    }

    set order $columns
    foreach net [dict keys $tracks] {
        if {$net ni $order} { lappend order $net }
    }
    set column_x [expr {$right_edge + 2.0}]
    foreach net $order {
        set list [dict get $tracks $net]
        if {[llength $list] > 1 && [lsearch $joined $net] < 0} {
            set ys {}
            foreach track $list {
                lassign $track - ty xmin xmax
                rect metal3 [expr {$xmin - 0.15}] [expr {$ty - 0.1}] [expr {$column_x + 0.15}] [expr {$ty + 0.1}]
                square via2 $column_x $ty 0.1
                lappend ys $ty
            }
            rect metal2 [expr {$column_x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
                [expr {$column_x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
            set column_x [expr {$column_x + 1.0}]
        } else {
            foreach track $list {
                lassign $track - ty xmin xmax
                rect metal3 [expr {$xmin - 0.15}] [expr {$ty - 0.1}] [expr {max($xmax + 0.15, $xmin + 0.7)}] [expr {$ty + 0.1}]
            }
        }
    }

    # port labels on the first track of each port net
    set index 1
    foreach net $ports {
        if {[dict exists $tracks $net]} {
            lassign [lindex [dict get $tracks $net] 0] - ty xmin xmax
            set lx [expr {$xmin - 0.15}]
        } else {
            set ty [expr {$top + 1.0}]
            set lx $column_x
            rect metal3 $lx [expr {$ty - 0.1}] [expr {$lx + 1.0}] [expr {$ty + 0.1}]
            set column_x [expr {$column_x + 2.0}]
        }
        box values [grid $lx]um [grid [expr {$ty - 0.1}]]um [grid [expr {$lx + 0.2}]]um [grid [expr {$ty + 0.1}]]um
        label $net c metal3
        select area label
        port make $index
        incr index
    }
}

# DEVICES
# mos: {drain gate source body}, res: {end end body}, cap: {top bottom}

# Placed in the order of the boosted path, so that the boosted gate and the top plate stay short.
proc bootswitch {name in out phi phib} {
    set b ${name}/
    return [list \
        [mos ${b}switch n 10 0.13 2 [list $in ${b}boost $out vss]] \
        [mos ${b}follow n 2 0.13 1 [list ${b}bottom ${b}boost $in vss]] \
        [mos ${b}track n 0.5 0.13 1 [list ${b}control ${b}boost ${b}bottom vss]] \
        [mos ${b}top p 2 0.13 1 [list ${b}boost ${b}control ${b}top ${b}well]] \
        [mos ${b}hold p 0.6 1 1 [list ${b}control ${b}boost ${b}top ${b}well]] \
        [cap ${b}cboost 24 24 [list ${b}top ${b}bottom]] \
        [mos ${b}charge p 1 0.13 1 [list ${b}top ${b}boost vdd ${b}well]] \
        [mos ${b}wellvdd p 2 0.13 1 [list ${b}well ${b}top vdd ${b}well]] \
        [mos ${b}welloff p 1 0.13 1 [list ${b}well ${b}boost vdd ${b}well]] \
        [mos ${b}welltop p 2 0.13 1 [list ${b}well vdd ${b}top ${b}well]] \
        [mos ${b}cascode n 2 0.13 1 [list ${b}boost vdd ${b}pull vss]] \
        [mos ${b}pulldown n 1 0.13 1 [list ${b}pull ${b}enable vss vss]] \
        [mos ${b}kick n 1 0.13 1 [list ${b}control ${b}delayed ${b}bottom vss]] \
        [mos ${b}bottom n 4 0.13 2 [list ${b}bottom $phib vss vss]] \
        [mos ${b}bottomhold n 4 0.13 2 [list ${b}bottom ${b}release vss vss]] \
        [mos ${b}releasen n 0.3 0.5 1 [list ${b}release ${b}delayed vss vss]] \
        [mos ${b}releasep p 0.6 0.5 1 [list ${b}release ${b}delayed vdd vdd]] \
        [cap ${b}crelease 5.5 5.5 [list ${b}release vss]] \
        [mos ${b}enablen n 0.5 0.13 1 [list ${b}enable ${b}delayed vss vss]] \
        [mos ${b}enablep p 1 0.13 1 [list ${b}enable ${b}delayed vdd vdd]] \
        [cap ${b}cdelayed 3 3 [list ${b}delayed vss]] \
        [mos ${b}delay2n n 0.5 0.13 1 [list ${b}delayed ${b}early vss vss]] \
        [mos ${b}delay2p p 1 0.13 1 [list ${b}delayed ${b}early vdd vdd]] \
        [mos ${b}delay1n n 0.3 0.13 1 [list ${b}early $phi vss vss]] \
        [mos ${b}delay1p p 0.6 0.13 1 [list ${b}early $phi vdd vdd]]]
}

proc passgate {name a b on onb} {
    set p ${name}/
    return [list \
        [mos ${p}n n 4 0.13 2 [list $a $on $b vss]] \
        [mos ${p}p p 8 0.13 4 [list $a $onb $b ${p}well]] \
        [mos ${p}wellsignal p 0.3 0.13 1 [list ${p}well $onb $b ${p}well]] \
        [mos ${p}wellvdd p 0.3 0.13 1 [list ${p}well $on vdd vdd]]]
}

# The output short. Its PMOS is four times the pass gate's, in a well at VDD.
proc shortgate {name a b on onb} {
    set p ${name}/
    return [list \
        [mos ${p}n n 8 0.13 4 [list $a $on $b vss]] \
        [mos ${p}p p 32 0.13 16 [list $a $onb $b vdd]]]
}

proc sized {key instance nets {flip 0}} {
    global size
    lassign $size($key) kind w l nf
    switch $kind {
        c { return [cap $instance $w $l $nets $flip] }
        r { return [res $instance $w $l $nets] }
        default { return [mos $instance $kind $w $l $nf $nets] }
    }
}

# The OTA's inp is the core's vgn, as in the core netlist. Both tail halves share one ring.
proc ota_input_stage {} {
    return [list \
        [sized ota.rateinvn ota/ratebn {ota/rateb rate vss vss}] \
        [sized ota.rateinvp ota/ratebp {ota/rateb rate vdd vdd}] \
        [sized ota.rateswitch ota/rateon {ota/tailgate ota/rateb ibp vdd}] \
        [sized ota.rateswitch ota/rateoff {ota/tailgate rate vdd vdd}] \
        [sized_pair ota.tail ota/tail {ota/tail ibp vdd vdd} {ota/tail ota/tailgate vdd vdd}] \
        [sized_pair ota.input ota/input {firstp vgn ota/tail ota/tail} {firstn vgp ota/tail ota/tail}] \
        [sized ota.replicadiode ota/replicap {reference reference vdd vdd}]]
}

# The PMOS output devices stand at the two ends, one for each side.
proc ota_output_stage {} {
    return [list \
        [sized ota.push ota/pushp {outp pgatep vdd vdd}] \
        [sized_pair ota.drive ota/drive {outp firstp vss vss} {outn firstn vss vss}] \
        [sized_pair ota.load ota/load {firstp loadgate vss vss} {firstn loadgate vss vss}] \
        [sized_pair ota.cross ota/cross {firstp firstn vss vss} {firstn firstp vss vss}] \
        [sized ota.replica ota/replicastack {ota/replicastack loadgate vss vss}] \
        [sized ota.replica ota/replican {reference loadgate ota/replicastack vss}] \
        [sized ota.push ota/pushn {outn pgaten vdd vdd}]]
}

# Mirrored about the middle of the row. Cc turns its top plate down, and the resistor ends are
# ordered so that the tap and the first-stage end meet the rate switches in the channels below.
proc ota_compensation {} {
    set devices {}
    foreach side {p n} {
        set half [list \
            [sized ota.null ota/null$side [list ota/null$side zero$side vss]] \
            [sized ota.slow ota/slow$side [list first$side ota/null$side vss]] \
            [sized ota.cc ota/cc$side [list zero$side out$side] 1] \
            [sized ota.sense ota/sense$side [list first$side loadgate]]]
        if {$side eq "n"} { set half [lreverse $half] }
        lappend devices {*}$half
    }
    return $devices
}

# The refresh capacitors turn their top plates down, to the switches in the row below.
proc cmfb_caps {name gate} {
    return [list \
        [sized cmfb.sense $name/sensep [list outp $gate]] \
        [sized cmfb.sense $name/sensen [list outn $gate]] \
        [sized cmfb.refresh $name/refreshp [list $name/leftp $name/rightp] 1] \
        [sized cmfb.refresh $name/refreshn [list $name/leftn $name/rightn] 1]]
}

proc cmfb_switches {name gate} {
    set devices {}
    foreach side {p n} {
        set left $name/left$side
        set right $name/right$side
        lappend devices \
            [sized cmfb.switchn $name/vcm${side}n [list $left phi1 vcm vss]] \
            [sized cmfb.switchp $name/vcm${side}p [list $left phi1b vcm vdd]] \
            [sized cmfb.switchn $name/ref${side}n [list $right phi1 reference vss]] \
            [sized cmfb.switchp $name/ref${side}p [list $right phi1b reference vdd]] \
            [sized cmfb.switchn $name/out${side}n [list $left phi2 out$side vss]] \
            [sized cmfb.switchp $name/out${side}p [list $left phi2b out$side vdd]] \
            [sized cmfb.switchn $name/gate${side}n [list $right phi2 $gate vss]] \
            [sized cmfb.switchp $name/gate${side}p [list $right phi2b $gate vdd]]
    }
    return $devices
}

# The coupling capacitors take the ends of the row, each half of the CMFB the side of its gate,
# and the reference capacitor the middle, its top plate turned down to the switches.
proc coupling_row {} {
    return [concat \
        [list [sized ota.couple ota/couplep {firstp pgatep}]] \
        [cmfb_caps cmfb/halfp pgatep] \
        [list [sized ota.reference ota/reference {reference vss} 1]] \
        [lreverse [cmfb_caps cmfb/halfn pgaten]] \
        [list [sized ota.couple ota/couplen {firstn pgaten}]]]
}

# FLOORPLAN
set switch_p [bootswitch switchp inp leftp phi1 phi1b]
set switch_n [bootswitch switchn inn leftn phi1 phi1b]
set bottom_plate [list \
    [mos bottomp n 3 0.13 1 {vgp phi1e vtop vss}] \
    [mos bottomn n 3 0.13 1 {vgn phi1e vtop vss}]]
set track_reset [list \
    [mos diodep n 1 0.13 1 {firstp phi1 loadgate vss}] \
    [mos shortfirst n 8 0.13 4 {firstp phi1 firstn vss}] \
    [mos shortzero n 2 0.13 1 {zerop phi1 zeron vss}] \
    {*}[shortgate shortout1 outp outn phi1 phi1b] \
    [mos dioden n 1 0.13 1 {firstn phi1 loadgate vss}]]
set gate_short [list \
    [mos shortpgaten n 4 0.13 2 {pgatep phi1 pgaten vss}] \
    [mos shortpgatep p 8 0.13 4 {pgatep phi1b pgaten vdd}]]
set rate_switches [concat \
    [passgate ota/fastp firstp ota/nullp rate ota/rateb] \
    [passgate ota/fastn firstn ota/nulln rate ota/rateb]]
set feedback [concat \
    [passgate feedbackp leftp fbp phi2 phi2b] \
    [passgate feedbackn leftn fbn phi2 phi2b]]

set layout_rows [list \
    [list [array_device] {*}$bottom_plate [sized ota.out ota/outp {outp vss}] [sized ota.out ota/outn {outn vss}]] \
    [concat [ota_input_stage] $track_reset] \
    [concat [ota_output_stage] $rate_switches [shortgate shortout2 outp outn phi1 phi1b]] \
    [ota_compensation] \
    [concat [cmfb_switches cmfb/halfp pgatep] $gate_short [cmfb_switches cmfb/halfn pgaten] $feedback] \
    [coupling_row] \
    $switch_p \
    $switch_n]

set net_channels [dict create]
set row 0
foreach devices $layout_rows {
    foreach dir {-1 1} channel [list [expr {2 * $row}] [expr {2 * $row + 1}]] {
        foreach net [unique_nets $devices $dir] { dict lappend net_channels $net $channel }
    }
    incr row
}

set cursor 0
set row 0
foreach devices $layout_rows {
    set cursor [stack_row 0 $cursor $devices $row]
    incr row
}

# The pairs take the first columns, mirrored about the outputs, and vss the next one. The vss
# tracks beside a pair then run on past both its columns.
set columns {pgatep firstp outp outn firstn pgaten vss}
route {vdd vss inp inn outp outn fbp fbn vgp vgn vtop vcm rate loadgate pgatep pgaten phi1 phi1b phi1e phi1eb phi2 phi2b ibp} $cursor

# OUTPUT
select top cell
puts "core bbox [box values]"
writeall force
gds write core_magic.gds
quit -noprompt
