# ------------------------------------------------------------------------------
# int_pair.tcl   Magic drawing of the integrator pair core
# ------------------------------------------------------------------------------

# ==============================================================================
# Parameters
# ==============================================================================

# shared with tools/mkintpair.py
set unit_size      4.8               ;# bank MIM unit, square
set fixed_units    55                ;# per bank
set bits           6
set res_length     12.94             ;# res_high_po_1p41 unit of the resistor array
set res_counts     {r1 10 r2 10 rn1 27 rc2 13 rc3 13}  ;# units a string
set res_strings    {rc2 2 rc3 2}     ;# parallel strings, one unless listed
set div_length     3.4               ;# res_high_po_1p41 unit of the hold divider
set div_bottom     203
set hold_isolation 10                ;# hold divider units from v2h to vm

# drawing only
set bank_columns   8                 ;# active columns of each bank, even
set res_dummies    2                 ;# at each end of the resistor array
set div_rows       3
set track          0.8               ;# channel track pitch
set device_gap     1.8               ;# ring to ring, clears the n-well spacing
set margin         1.5               ;# channel to device row, clears a MIM's metal3
set line_pitch     0.5               ;# bank gate lines
set unit_gap       3.6               ;# bottom plate to bottom plate

set ports       {vdd vss vm v1 v2 en ft5 ft4 ft3 ft2 ft1 ft0 ib1 it1 ib2 it2 vcn vcp
                 rn1 rc2 rc3 x1 xs1 x2 xs2}
set wide        {vdd vss vm v1 v2}

# nets off the spines, and inner nets of each integrator
set local       {x1 xs1 x2 xs2 rn1 rc2 rc3}
set local_inner {nb tail px pz sx sz}
set track_inner {ng nd nz}

# The hold gate lines join the enable buffer beside the hold gates, on their
# own tracks, and get no spine. A spine beside vh coupled the EN edge into
# the held node.
set enable_lines {en_n en_p}

# ==============================================================================
# Drawing procs
# ==============================================================================

proc um {value} { format %.3fum [expr {round($value * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
               [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# Pads first, then the cut at its drawn minimum, so the cut survives. The
# centre is snapped first: a cut rounded to 0.255 um writes no square to GDS.
proc via {level x y} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    lassign [lindex {{}
        {via1 m1 0.13 0.16  m2 0.13 0.16  0.13}
        {via2 m2 0.14 0.185 m3 0.2  0.2   0.14}
        {via3 m3 0.2  0.2   m4 0.2  0.2   0.16}
        {via4 m4 0.59 0.59  m5 0.71 0.71  0.59}} $level] cut lower lx ly upper ux uy half
    rect $lower [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    rect $upper [expr {$x - $ux}] [expr {$y - $uy}] [expr {$x + $ux}] [expr {$y + $uy}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# A metal3 pad passed through alone is widened to the minimum area.
proc stack {x y from to} {
    if {$from < 3 && $to > 3} { rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
}

# Width of a row of devices, gaps included
proc span {specs} {
    set width [expr {-$::device_gap}]
    foreach spec $specs {
        lassign [extent [make_device $spec]] x0 - x1 -
        set width [expr {$width + $x1 - $x0 + $::device_gap}]
    }
    return $width
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# ==============================================================================
# Generated cells and their shapes
# ==============================================================================

proc generate {device args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    if {![file exists $cell.mag]} { writeall force $cell }
    return $cell
}

# Rectangles of some layers of a written cell, touching ones merged, in um.
# Generated cells are written at magscale 1 2, 5 nm a unit.
proc shapes {cell layers {dx 0} {dy 0}} {
    set rects {}
    set section ""
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} continue
        if {$section in $layers && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend rects [list [expr {$a * 0.005 + $dx}] [expr {$b * 0.005 + $dy}] \
                                [expr {$c * 0.005 + $dx}] [expr {$d * 0.005 + $dy}]]
        }
    }
    close $file
    set groups {}
    foreach merged $rects {
        set rest {}
        foreach group $groups {
            lassign $group a b c d
            lassign $merged e f g h
            if {$a <= $g && $e <= $c && $b <= $h && $f <= $d} {
                set merged [list [expr {min($a, $e)}] [expr {min($b, $f)}] [expr {max($c, $g)}] [expr {max($d, $h)}]]
            } else {
                lappend rest $group
            }
        }
        set groups [concat $rest [list $merged]]
    }
    return [lsort -real -index 0 $groups]
}

proc extent {cell} {
    lassign {1e9 1e9 -1e9 -1e9} x0 y0 x1 y1
    foreach shape [shapes $cell {pwell nwell metal1 metal3 metal4 psubdiff nsubdiff mimcap xpolycontact}] {
        lassign $shape a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc mid_x {shape} { expr {([lindex $shape 0] + [lindex $shape 2]) / 2.0} }
proc mid_y {shape} { expr {([lindex $shape 1] + [lindex $shape 3]) / 2.0} }

proc shift {shape x y} {
    lassign $shape a b c d
    list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]
}

# Terminal on a metal1 shape, just inside its bottom or top end.
proc pin {net shape end} {
    set y [expr {$end eq "bottom" ? [lindex $shape 1] + 0.16 : [lindex $shape 3] - 0.16}]
    return [list $net [mid_x $shape] $y m1]
}

# ==============================================================================
# Spines and channels
# ==============================================================================

# Every net that is not wired locally has one vertical metal4 spine at the
# left. Channel tracks on metal3 run from the spine to their terminals, which
# drop to them on metal2, or on metal4 from a MIM plate.
proc spines {nets} {
    set x 0.4
    foreach net $nets {
        if {[local_net $net] ne ""} continue
        set width [expr {$net in $::wide ? 2.0 : 0.4}]
        set ::spine($net) [expr {$x + $width / 2}]
        set ::spine_width($net) $width
        set ::spine_y($net) {}
        set x [expr {$x + $width + 0.4}]
    }
    return $x
}

proc touch {net y} { lappend ::spine_y($net) $y }

proc draw_spines {} {
    foreach net [array names ::spine_y] {
        if {[llength $::spine_y($net)] == 0} continue
        set ys [lsort -real $::spine_y($net)]
        set half [expr {$::spine_width($net) / 2}]
        set x $::spine($net)
        set bottom [expr {[lindex $ys 0] - 0.6}]
        rect m4 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {[lindex $ys end] + 0.6}]
        if {$net in $::ports} {
            rect m4 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + 0.4}]
            label $net c metal4
        }
    }
}

# ==============================================================================
# Local wiring
# ==============================================================================

# Nets with no spine. Most run on minimum metal4 from terminal to terminal.
# The track nets keep metal3 on their own tracks, joined by one metal4
# vertical. Nothing checks that a vertical misses the metal4 runs, so a
# crossing shows up only as a short in LVS.
proc local_net {net} {
    if {$net in $::local} { return m4 }
    if {$net in $::enable_lines} { return m3 }
    if {![regexp {^i[12]_(\S+)$} $net -> inner]} { return "" }
    if {$inner in $::local_inner} { return m4 }
    if {$inner in $::track_inner} { return m3 }
    return ""
}

proc run_length {points x} {
    set length 0
    foreach point $points { set length [expr {$length + abs([lindex $point 0] - $x)}] }
    return $length
}

# A metal4 net rises at its first terminal, for an X net the cascode drain in
# the NMOS row. R1 and R2 end at opposite sides of the resistor array, so x1
# would run longer than x2. Its vertical is moved towards the middle terminal
# until both horizontal runs are equal.
proc local_verticals {} {
    foreach net [array names ::local_points] {
        set ::vertical($net) [lindex $::local_points($net) 0 0]
    }

    # track nets rise at the rightmost terminal of their top channel, the
    # enable lines at their driver's drain, clear of the hold gate wiring
    foreach net [array names ::local_points] {
        if {[local_net $net] ne "m3" || $net in $::enable_lines} continue
        set top [lindex [lsort -real -index 1 $::local_points($net)] end 1]
        set xs {}
        foreach point $::local_points($net) { if {[lindex $point 1] == $top} { lappend xs [lindex $point 0] } }
        set ::vertical($net) [tcl::mathfunc::max {*}$xs]
    }

    set runs {}
    foreach net {x1 x2} { lappend runs [run_length $::local_points($net) $::vertical($net)] }
    set target [tcl::mathfunc::min {*}$runs]
    foreach net {x1 x2} {
        set points $::local_points($net)
        set far $::vertical($net)
        set near [lindex [lsort -real -index 0 $points] [expr {[llength $points] / 2}] 0]
        if {[run_length $points $far] - $target < 0.01} continue
        for {set step 0} {$step < 40} {incr step} {
            set middle [expr {($far + $near) / 2}]
            if {[run_length $points $middle] > $target} { set far $middle } else { set near $middle }
        }
        set ::vertical($net) [expr {round($near * 200) / 200.0}]
    }
}

proc draw_local {} {
    local_verticals
    set half 0.15
    foreach net [array names ::local_points] {
        set x $::vertical($net)
        set ys {}
        foreach point $::local_points($net) {
            lassign $point px py
            if {[local_net $net] eq "m4"} {
                rect m4 $px [expr {$py - $half}] $x [expr {$py + $half}]
            } else {
                rect m3 $px [expr {$py - 0.2}] $x [expr {$py + 0.2}]
            }
            if {$py ni $ys} { lappend ys $py }
        }
        if {[local_net $net] eq "m3"} {
            foreach y $ys {
                rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
                via 3 $x $y
            }
        }
        set ys [lsort -real $ys]
        if {[lindex $ys end] > [lindex $ys 0]} {
            rect m4 [expr {$x - $half}] [expr {[lindex $ys 0] - $half}] [expr {$x + $half}] [expr {[lindex $ys end] + $half}]
        }
        if {$net in $::ports} {
            rect m4 [expr {$x - 0.25}] [expr {[lindex $ys 0] - 0.25}] [expr {$x + 0.25}] [expr {[lindex $ys 0] + 0.25}]
            label $net c metal4
        }
    }
}

proc nets_of {terms} {
    set nets {}
    foreach term $terms { if {[lindex $term 0] ni $nets} { lappend nets [lindex $term 0] } }
    return $nets
}

proc net_count {terms} { llength [nets_of $terms] }

# Tracks from base upwards, one a net in order of first use. Returns the top.
# A local net has no run to a spine. On metal4 it stacks up at each terminal,
# where its own wiring joins them.
proc channel {base terms} {
    set nets [nets_of $terms]
    set index 0
    foreach net $nets {
        set y [expr {$base + ($index + 0.5) * $::track}]
        set style [local_net $net]
        set local [expr {$style ne ""}]
        set reach [expr {$local ? 0 : $::spine($net)}]
        foreach term $terms {
            lassign $term name x from layer
            if {$name ne $net} continue
            set reach [expr {max($reach, $x)}]
            set end [expr {$from > $y ? $y - 0.2 : $y + 0.2}]
            if {$layer eq "m4"} {
                rect m4 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $end
                via 3 $x $y
            } else {
                rect m1 [expr {$x - 0.145}] [expr {$from - 0.16}] [expr {$x + 0.145}] [expr {$from + 0.16}]
                rect m2 [expr {$x - 0.14}] $from [expr {$x + 0.14}] $end
                via 1 $x $from
                via 2 $x $y
            }
            if {$local} {
                if {$style eq "m4"} { stack $x $y 2 4 }
                lappend ::local_points($net) [list $x $y]
            }
        }
        if {$local} { incr index; continue }
        rect m3 [expr {$::spine($net) - 0.2}] [expr {$y - 0.2}] [expr {$reach + 0.2}] [expr {$y + 0.2}]
        via 3 $::spine($net) $y
        touch $net $y
        incr index
    }
    return [expr {$base + [llength $nets] * $::track}]
}

# ==============================================================================
# Device rows
# ==============================================================================

# A device is {mos TYPE W L d g s b}, {res L top bottom} or {mim W L top bottom}.
proc make_device {spec} {
    switch [lindex $spec 0] {
        mos { lassign $spec - type w l
              return [generate $type w $w l $l nf 1 botc 0 viagl 100] }
        res { return [generate res_high_po_1p41 l [lindex $spec 1] viagl 100] }
        mim { lassign $spec - w l
              return [generate cap_mim_m3_1 w $w l $l] }
    }
}

# Terminals below and above a device with its origin at (x, y).
proc device_pins {spec cell x y} {
    set down {}
    set up {}
    switch [lindex $spec 0] {
        mos {
            lassign $spec - - - - d g s b
            set groups [shapes $cell {metal1 viali} $x $y]
            set rest [lrange $groups 1 end]
            set gate [lindex [lsort -real -index 3 $rest] end]
            set channel [lsearch -all -inline -not -exact $rest $gate]
            lappend down [pin $b [lindex $groups 0] bottom]
            lappend down [pin $s [lindex $channel 0] bottom]
            lappend down [pin $d [lindex $channel end] bottom]
            lappend up [pin $g $gate bottom]
        }
        res {
            lassign $spec - - top bottom
            set groups [shapes $cell {metal1 viali} $x $y]
            set pads [lsort -real -index 1 [lrange $groups 1 end]]
            lappend down [pin vss [lindex $groups 0] bottom]
            lappend down [pin $bottom [lindex $pads 0] bottom]
            lappend up [pin $top [lindex $pads end] top]
        }
        mim {
            lassign $spec - - - top bottom
            set groups [shapes $cell {metal4 via3 mimcapcontact} $x $y]
            set plate [lindex $groups 0]
            set contact [lindex $groups end]
            lappend down [list $top [mid_x $plate] [expr {[lindex $plate 1] + 0.3}] m4]
            lappend down [list $bottom [mid_x $contact] [expr {[lindex $contact 1] + 0.3}] m4]
        }
    }
    return [list $down $up]
}

# Devices left to right from x, bottoms aligned, with a channel below for
# sources, drains and bodies and one above for gates. A spec {at OFFSET}
# moves the next device to that offset from x. Returns the top.
proc row {base x specs} {
    set placed {}
    set down {}
    set height 0
    set start $x
    foreach spec $specs {
        if {[lindex $spec 0] eq "at"} {
            set x [expr {$start + [lindex $spec 1]}]
            continue
        }
        set cell [make_device $spec]
        lassign [extent $cell] x0 y0 x1 y1
        lappend placed [list $spec $cell [expr {$x - $x0}] [expr {-$y0}]]
        set height [expr {max($height, $y1 - $y0)}]
        set x [expr {$x + $x1 - $x0 + $::device_gap}]
        set down [concat $down [lindex [device_pins $spec $cell 0 0] 0]]
    }
    set bottom [expr {$base + [net_count $down] * $::track + $::margin}]
    set down {}
    set up {}
    foreach item $placed {
        lassign $item spec cell cx cy
        place $cell $cx [expr {$bottom + $cy}]
        lassign [device_pins $spec $cell $cx [expr {$bottom + $cy}]] below above
        set down [concat $down $below]
        set up [concat $up $above]
    }
    channel $base $down
    return [channel [expr {$bottom + $height + $::margin}] $up]
}

# ==============================================================================
# Bank array
# ==============================================================================

# Unit kinds of bank 1 by active column and row. Point-mirrored pairs of
# positions are dealt out from the centre, each bit and the fixed units spread
# evenly over the radius, the LSB and an odd unit in the central pair, and
# spare positions, which hold dummies, in the outermost pairs.
proc bank_plan {columns rows} {
    set fixed $::fixed_units
    set spare [expr {$columns * $rows / 2 - $fixed - (2 ** $::bits - 1)}]
    if {$spare < 0} { error "bank: $rows rows cannot hold the units" }
    set pairs {}
    for {set a 0} {$a < $columns / 2} {incr a} {
        if {$a % 4 != 0 && $a % 4 != 3} continue
        for {set r 0} {$r < $rows} {incr r} {
            set dx [expr {($a - ($columns - 1) / 2.0) * 1.2}]
            set dy [expr {$r - ($rows - 1) / 2.0}]
            lappend pairs [list [expr {hypot($dx, $dy)}] $a $r [expr {$columns - 1 - $a}] [expr {$rows - 1 - $r}]]
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    set groups {}
    for {set bit 1} {$bit < $::bits} {incr bit} { lappend groups $bit [expr {2 ** ($bit - 1)}] }
    lappend groups fixed [expr {$fixed / 2}]
    set deal {}
    foreach {group count} $groups {
        for {set j 0} {$j < $count} {incr j} { lappend deal [list [expr {($j + 0.5) / $count}] $group] }
    }
    set deal [lsort -real -index 0 $deal]
    set odd [expr {$fixed % 2 ? "fixed" : "spare"}]
    set kinds {}
    foreach pair $pairs index [lsearch -all $pairs *] {
        lassign $pair - a r ma mr
        if {$index == 0} {
            set first 0; set second $odd
        } elseif {$index <= [llength $deal]} {
            set first [lindex $deal [expr {$index - 1}] 1]; set second $first
        } else {
            set first spare; set second spare
        }
        dict set kinds $a,$r $first
        dict set kinds $ma,$mr $second
    }
    return $kinds
}

proc bank_array {x0 y0} {
    set unit [generate cap_mim_m3_1 w $::unit_size l $::unit_size]
    set switch [generate nfet_01v8 w 0.84 l 0.15 botc 0 viagb 100]
    set plate [lindex [shapes $unit {metal4 via3 mimcapcontact}] 0]
    set contact [lindex [shapes $unit {metal4 via3 mimcapcontact}] end]
    set capm [lindex [shapes $unit {mimcap mimcapcontact}] 0]
    set bottom [lindex [shapes $unit {metal3 via3}] 0]
    set pitch_x [expr {[lindex $bottom 2] - [lindex $bottom 0] + $::unit_gap}]
    set pitch_y [expr {[lindex $bottom 3] - [lindex $bottom 1] + $::unit_gap}]
    # gate lines stay where the 1.2 um gap put them, under the unit
    set line_base [expr {0.21 - ([lindex $bottom 3] - [lindex $bottom 1] + 1.2) / 2}]
    set groups [shapes $switch {metal1 viali}]
    set ring [lindex [lsort -real -index 1 $groups] 0]
    set gate [lindex [lsort -real -index 3 $groups] end]
    set sd [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $groups $ring] $gate]
    array set ::bank [list unit $unit switch $switch plate $plate contact $contact capm $capm \
                           ring $ring gate $gate sd $sd line_base $line_base]

    set columns [expr {2 * $::bank_columns}]
    set rows [expr {int(ceil(($::fixed_units + 2 ** $::bits - 1) / double($::bank_columns)))}]
    set kinds [bank_plan $columns $rows]
    set width [expr {($columns + 2) * $pitch_x}]
    set height [expr {($rows + 2) * $pitch_y}]

    # gate lines g0 to g5 and ground under every row, ground alone in the dummy rows
    for {set r 0} {$r < $rows + 2} {incr r} {
        set lines [expr {$r == 0 || $r == $rows + 1 ? {6} : {0 1 2 3 4 5 6}}]
        foreach k $lines {
            set net [expr {$k == 6 ? "vss" : "g$k"}]
            set y [expr {$y0 + ($r + 0.5) * $pitch_y + $line_base + $::line_pitch * $k}]
            rect m1 [expr {$::spine($net) - 0.2}] [expr {$y - 0.16}] [expr {$x0 + $width}] [expr {$y + 0.16}]
            stack $::spine($net) $y 1 4
            touch $net $y
        }
    }

    for {set c 0} {$c < $columns + 2} {incr c} {
        for {set r 0} {$r < $rows + 2} {incr r} {
            set ux [expr {$x0 + ($c + 0.5) * $pitch_x}]
            set uy [expr {$y0 + ($r + 0.5) * $pitch_y}]
            set a [expr {$c - 1}]
            set kind dummy
            if {$c > 0 && $c <= $columns && $r > 0 && $r <= $rows} {
                set home [expr {$a % 4 == 1 ? $a - 1 : ($a % 4 == 2 ? $a + 1 : $a)}]
                set kind [dict get $kinds $home,[expr {$r - 1}]]
            }
            bank_unit $kind $ux $uy
        }
    }

    # top plates on metal5, bank 1 out at the top and bank 2 at the bottom
    set plate_x [mid_x $plate]
    set top [expr {$y0 + $height}]
    foreach net {v1 v2} side {1 -1} {
        set bus [expr {$side > 0 ? $top + 2.5 : $y0 - 2.5}]
        for {set a 0} {$a < $columns} {incr a} {
            if {($a % 4 == 0 || $a % 4 == 3) != ($net eq "v1")} continue
            set x [expr {$x0 + ($a + 1.5) * $pitch_x + $plate_x}]
            set inner [expr {$side > 0 ? $y0 + $pitch_y : $top - $pitch_y}]
            rect m5 [expr {$x - 2.0}] $inner [expr {$x + 2.0}] $bus
        }
        rect m5 [expr {$::spine($net) - 1.0}] [expr {$bus - 1.5}] [expr {$x0 + $width}] [expr {$bus + 1.5}]
        stack $::spine($net) $bus 4 5
        touch $net $bus
    }
    return [expr {$top + 4.5}]
}

# One unit: a dummy or spare with both plates on vss, a fixed unit with its
# bottom plate on vss, or a unit of a bit with its own switch.
proc bank_unit {kind ux uy} {
    foreach {key value} [array get ::bank] { set $key $value }
    place $unit $ux $uy
    set line0 [expr {$uy + $line_base}]
    set ground [expr {$line0 + 6 * $::line_pitch}]
    set sx [expr {$ux + 0.3}]
    set sy [expr {$ground - [mid_y $ring]}]
    set drain_y [expr {$sy + [mid_y [lindex $sd end]]}]
    set plate_via [expr {$ux + [lindex $capm 2] + 0.53}]

    if {$kind in {dummy spare}} {
        rect m4 [expr {$ux + [lindex $plate 2] - 0.1}] [expr {$uy - 0.5}] [expr {$ux + [lindex $contact 0] + 0.1}] [expr {$uy + 0.5}]
    } else {
        via 4 [expr {$ux + [mid_x $plate]}] [expr {$uy + [mid_y $plate]}]
    }
    via 2 $plate_via $drain_y
    if {![string is integer $kind]} {
        rect m2 [expr {$plate_via - 0.14}] $ground [expr {$plate_via + 0.14}] $drain_y
        via 1 $plate_via $ground
        return
    }

    # unit switch under the plate
    place $switch $sx $sy
    lassign [shift [lindex $sd 0] $sx $sy] x0 y0 x1 y1
    rect m1 $x0 [expr {$ground - 0.1}] $x1 [expr {$y0 + 0.05}]
    lassign [shift [lindex $sd end] $sx $sy] x0 y0 x1 y1
    set drain_via [expr {$x1 + 0.75}]
    rect m1 $x0 [expr {$drain_y - 0.145}] [expr {$drain_via + 0.145}] [expr {$drain_y + 0.145}]
    via 1 $drain_via $drain_y
    rect m2 [expr {$drain_via - 0.13}] [expr {$drain_y - 0.14}] $plate_via [expr {$drain_y + 0.14}]
    lassign [shift $gate $sx $sy] x0 y0 x1 y1
    set gx [expr {($x0 + $x1) / 2}]
    rect m1 [expr {min($x0, $gx - 0.145)}] $y0 [expr {max($x1, $gx + 0.145)}] [expr {$y0 + 0.32}]
    via 1 $gx [expr {$y0 + 0.16}]
    rect m2 [expr {$gx - 0.14}] [expr {$y0 + 0.32}] [expr {$gx + 0.14}] [expr {$line0 - 0.2}]
    via 1 $gx [expr {$line0 + $::line_pitch * $kind}]
}

# ==============================================================================
# Resistor array
# ==============================================================================

# Interdigitated slots: half of each resistor dealt evenly over the left half,
# mirrored on the right, odd units in the middle.
proc res_plan {} {
    set deal {}
    set middle {}
    foreach {name count} $::res_counts {
        set count [expr {$count * [strings_of $name]}]
        set half [expr {$count / 2}]
        for {set j 0} {$j < $half} {incr j} { lappend deal [list [expr {($j + 0.5) / $half}] $name] }
        if {$count % 2} { lappend middle $name }
    }
    set left {}
    foreach item [lsort -real -index 0 $deal] { lappend left [lindex $item 1] }
    set dummies [lrepeat $::res_dummies dummy]
    return [concat $dummies $left $middle [lreverse $left] $dummies]
}

proc strings_of {name} {
    expr {[dict exists $::res_strings $name] ? [dict get $::res_strings $name] : 1}
}

# Slots of each string of a resistor. A single string runs left to right. Two
# strings take one half each, both starting at the centre, so the pair is
# mirrored about the array centre and its start node stays short.
proc string_slots {slots name} {
    set units [lsearch -all $slots $name]
    switch [strings_of $name] {
        1 { return [list $units] }
        2 { set half [expr {[llength $units] / 2}]
            return [list [lreverse [lrange $units 0 $half-1]] [lrange $units $half end]] }
    }
    error "resistor array: $name has more than two strings"
}

# Series string through slots, entering at the bottom of the first, links
# alternating top and bottom.
proc string_links {units top bottom link_top link_bottom} {
    set count [llength $units]
    for {set j 0} {$j < $count - 1} {incr j} {
        set a [lindex $units $j]
        set b [lindex $units [expr {$j + 1}]]
        if {$j % 2 == 0} {
            set pads $top; set y $link_top; set end_name top
        } else {
            set pads $bottom; set y $link_bottom; set end_name bottom
        }
        set xs {}
        foreach unit [list $a $b] {
            lassign [pin - [lindex $pads $unit] $end_name] - x from
            via 1 $x $from
            rect m2 [expr {$x - 0.14}] $from [expr {$x + 0.14}] [expr {$y > $from ? $y + 0.2 : $y - 0.2}]
            via 2 $x $y
            lappend xs $x
        }
        rect m3 [lindex $xs 0] [expr {$y - 0.2}] [lindex $xs 1] [expr {$y + 0.2}]
    }
}

# Terminals of both ends of a string, the far one with its side.
proc string_ends {units top bottom start end} {
    set last [lindex $units end]
    set first [pin $start [lindex $bottom [lindex $units 0]] bottom]
    if {[llength $units] % 2} {
        return [list $first [list top [pin $end [lindex $top $last] top]]]
    }
    return [list $first [list bottom [pin $end [lindex $bottom $last] bottom]]]
}

# Dummy pads tied across to the ring, which is metal1 on both sides.
proc tie_dummies {slots groups top bottom} {
    set left [lindex $groups 0]
    set right [lindex [lsort -real -index 2 $groups] end]
    foreach pads [list $top $bottom] {
        set last [expr {[llength $slots] - 1}]
        for {set i 0} {$i <= $last} {incr i} {
            if {[lindex $slots $i] ne "dummy"} continue
            set pad [lindex $pads $i]
            set neighbour [expr {$i < $last / 2 ? ($i == 0 ? $left : [lindex $pads [expr {$i - 1}]]) \
                                                 : ($i == $last ? $right : [lindex $pads [expr {$i + 1}]])}]
            lassign $pad x0 y0 x1 y1
            lassign $neighbour a - c -
            rect m1 [expr {min($x0, $a)}] $y0 [expr {max($x1, $c)}] $y1
        }
    }
}

proc res_pads {cell x y} {
    set groups [shapes $cell {metal1 viali} $x $y]
    set ring_left [lindex $groups 0]
    set ring_right [lindex [lsort -real -index 2 $groups] end]
    set top {}
    set bottom {}
    foreach group $groups {
        if {$group eq $ring_left || $group eq $ring_right} continue
        if {[mid_y $group] > $y} { lappend top $group } else { lappend bottom $group }
    }
    return [list $groups [lsort -real -index 0 $top] [lsort -real -index 0 $bottom]]
}

proc resistor_array {base x} {
    set slots [res_plan]
    set cell [generate res_high_po_1p41 l $::res_length nx [llength $slots] viagl 100 viagr 100]
    lassign [extent $cell] x0 y0 x1 y1
    # rn1 takes the track between the clip nodes, to keep their long runs apart
    set names {r1 r2 rc2 rn1 rc3}
    set ends {r1 {x1 vm} r2 {v1 x2} rn1 {rn1 vm} rc2 {rc2 vm} rc3 {rc3 vm}}

    # a trial pass at the same origin counts the nets below, to size the channel
    set bottom_channel 2
    foreach pass {size draw} {
        set link_bottom [expr {$base + $bottom_channel * $::track + $::margin}]
        set cy [expr {$link_bottom + [llength $names] * $::track - $y0 + $::margin}]
        set cx [expr {$x - $x0}]
        set link_top [expr {$cy + $y1 + $::margin}]
        lassign [res_pads $cell $cx $cy] groups top bottom
        if {$pass eq "draw"} {
            place $cell $cx $cy
            tie_dummies $slots $groups $top $bottom
        }
        set down [list [pin vss [lindex $groups 0] bottom]]
        set up {}
        foreach name $names index [lsearch -all $names *] {
            set yt [expr {$link_top + ($index + 0.5) * $::track}]
            set yb [expr {$link_bottom + ($index + 0.5) * $::track}]
            foreach units [string_slots $slots $name] {
                if {$pass eq "draw"} { string_links $units $top $bottom $yt $yb }
                set terms [string_ends $units $top $bottom {*}[dict get $ends $name]]
                lappend down [lindex $terms 0]
                lassign [lindex $terms 1] side term
                if {$side eq "top"} { lappend up $term } else { lappend down $term }
            }
        }
        set bottom_channel [net_count $down]
    }
    channel $base $down
    return [channel [expr {$link_top + [llength $names] * $::track}] $up]
}

# ==============================================================================
# Hold divider
# ==============================================================================

# Metal1 across two pads of one row.
proc bridge {a b} {
    rect m1 [expr {min([lindex $a 0], [lindex $b 0])}] [lindex $a 1] [expr {max([lindex $a 2], [lindex $b 2])}] [lindex $a 3]
}

# One unit from vm to vh over div_bottom units to vss, snaking through the
# rows, and the hold string from v2h to vm beside the first row.
proc divider {base x} {
    set total [expr {1 + $::div_bottom}]
    if {$total % $::div_rows} { error "divider: $total units do not fill $::div_rows rows" }
    if {$::hold_isolation % 2} { error "divider: an odd hold string ends at the top" }
    set per_row [expr {$total / $::div_rows}]
    set slots [concat dummy [lrepeat $per_row unit] dummy]
    set cell [generate res_high_po_1p41 l $::div_length nx [llength $slots] viagl 100 viagr 100]
    lassign [extent $cell] x0 y0 x1 y1
    set cx [expr {$x - $x0}]
    set first [expr {$base + 3 * $::track + $::margin - $y0}]
    set pitch [expr {$y1 - $y0 + 0.6}]
    set rows {}
    for {set r 0} {$r < $::div_rows} {incr r} {
        set cy [expr {$first + $r * $pitch}]
        place $cell $cx $cy
        lassign [res_pads $cell $cx $cy] groups top bottom
        tie_dummies $slots $groups $top $bottom
        lappend rows [list $groups $top $bottom]
    }

    # ring stubs joined up the rows on metal2
    set stubs {}
    foreach item $rows { lappend stubs [lindex $item 0 0] }
    set stub_x [mid_x [lindex $stubs 0]]
    foreach stub $stubs { via 1 $stub_x [mid_y $stub] }
    rect m2 [expr {$stub_x - 0.14}] [mid_y [lindex $stubs 0]] [expr {$stub_x + 0.14}] [mid_y [lindex $stubs end]]

    # links: neighbours bridged on metal1, row ends on metal2
    set slot_of {}
    for {set u 0} {$u < $total} {incr u} {
        set r [expr {$u / $per_row}]
        set col [expr {$u % $per_row}]
        lappend slot_of [list $r [expr {$r % 2 ? $per_row - $col : 1 + $col}]]
    }
    for {set u 0} {$u < $total - 1} {incr u} {
        set side [expr {$u % 2 ? 2 : 1}]
        lassign [lindex $slot_of $u] ra sa
        lassign [lindex $slot_of [expr {$u + 1}]] rb sb
        set pa [lindex $rows $ra $side $sa]
        set pb [lindex $rows $rb $side $sb]
        if {$ra == $rb} {
            bridge $pa $pb
        } else {
            set xm [mid_x $pa]
            via 1 $xm [mid_y $pa]
            via 1 $xm [mid_y $pb]
            rect m2 [expr {$xm - 0.14}] [mid_y $pa] [expr {$xm + 0.14}] [mid_y $pb]
        }
    }

    # last unit to its neighbour dummy, which is on vss
    lassign [lindex $slot_of end] r s
    set side [expr {($total - 1) % 2 ? 2 : 1}]
    set pad [lindex $rows $r $side $s]
    bridge $pad [lindex $rows $r $side [expr {$r % 2 ? $s - 1 : $s + 1}]]

    # hold string, its own row of the same unit
    set hold_slots [concat dummy [lrepeat $::hold_isolation unit] dummy]
    set hold [generate res_high_po_1p41 l $::div_length nx [llength $hold_slots] viagl 100 viagr 100]
    set hx [expr {$cx + $x1 + $::device_gap - [lindex [extent $hold] 0]}]
    place $hold $hx $first
    lassign [res_pads $hold $hx $first] hold_groups hold_top hold_bottom
    tie_dummies $hold_slots $hold_groups $hold_top $hold_bottom
    for {set s 1} {$s < $::hold_isolation} {incr s} {
        set pads [expr {$s % 2 ? $hold_top : $hold_bottom}]
        bridge [lindex $pads $s] [lindex $pads [expr {$s + 1}]]
    }

    # vss, vm and v2h below
    set down [list [pin vss [lindex $stubs 0] bottom] [pin vm [lindex $rows 0 2 1] bottom] \
                   [pin vss [lindex $hold_groups 0] bottom] [pin v2h [lindex $hold_bottom 1] bottom] \
                   [pin vm [lindex $hold_bottom $::hold_isolation] bottom]]
    channel $base $down
    set tap [lindex $rows 0 1 2]
    set top [expr {$first + ($::div_rows - 1) * $pitch + $y1 + $::margin}]
    return [channel $top [list [list vh [mid_x $tap] [expr {[lindex $tap 3] - 0.16}] m1]]]
}

# ==============================================================================
# Drawing
# ==============================================================================

file mkdir build/layout
cd build/layout
snap internal
load int_pair

set inner {nb tail ng nd px sx pz sz nz}
# en spine between the static trim lines, away from the state spines
set nets [concat [lsearch -all -inline -not -exact $::ports en] {g0 g1 g2 g3 g4 g5 en ftn0 ftn1 ftn2 ftn3 ftn4 ftn5 vh v2h}]
foreach tag {i1 i2} { foreach net $inner { lappend nets ${tag}_$net } }
set left [expr {[spines $nets] + 2.0}]

# hold gates, enable buffer and bit drivers
set nmos {{mos nfet_01v8_lvt 4 0.15 v1 en_n vh vss} {mos nfet_01v8_lvt 4 0.15 v2 en_n v2h vss}}
set pmos {{mos pfet_01v8_lvt 4 0.35 v1 en_p vh vdd} {mos pfet_01v8_lvt 4 0.35 v2 en_p v2h vdd}}
lappend nmos {mos nfet_01v8 0.84 0.15 en_n en vss vss} {mos nfet_01v8 0.84 0.15 en_p en_n vss vss}
lappend pmos {mos pfet_01v8 1.68 0.15 en_n en vdd vdd} {mos pfet_01v8 1.68 0.15 en_p en_n vdd vdd}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend nmos [list mos nfet_01v8 0.84 0.15 ftn$bit ft$bit vss vss] [list mos nfet_01v8 0.84 0.15 g$bit ftn$bit vss vss]
    lappend pmos [list mos pfet_01v8 1.68 0.15 ftn$bit ft$bit vdd vdd] [list mos pfet_01v8 1.68 0.15 g$bit ftn$bit vdd vdd]
}
set y [row 0 $left $nmos]
set y [row $y $left $pmos]

# integrators, both alike and sized as the ccii leaf: pair ABBA between the tail
# halves, mirrors side by side, the second at the same pitch in every row
set nmos {}
set pmos {}
set passive {}
foreach tag {i1 i2} y_in {v2 vm} x {x1 x2} xs {xs1 xs2} z {v1 v2} ib {ib1 ib2} it {it1 it2} {
    foreach net $inner { set $net ${tag}_$net }
    lappend nmos [list mos nfet_01v8 6 6 $nb $ib vss vss] [list mos nfet_01v8 2 0.5 $ib vcn $nb vss] \
                 [list mos nfet_01v8 2 2 $it $it vss vss] [list mos nfet_01v8 2 2 $tail $it vss vss] \
                 [list mos nfet_01v8_lvt 4 1 $ng $y_in $tail vss] [list mos nfet_01v8_lvt 4 1 $nd $xs $tail vss] \
                 [list mos nfet_01v8_lvt 4 1 $nd $xs $tail vss] [list mos nfet_01v8_lvt 4 1 $ng $y_in $tail vss] \
                 [list mos nfet_01v8 2 2 $tail $it vss vss] \
                 [list mos nfet_01v8 6 6 $sx $ib vss vss] [list mos nfet_01v8 6 6 $sz $ib vss vss] \
                 [list mos nfet_01v8 2 0.5 $x vcn $sx vss] [list mos nfet_01v8 2 0.5 $z vcn $sz vss]
    lappend pmos [list mos pfet_01v8_lvt 8 1 $nd $nd vdd vdd] [list mos pfet_01v8_lvt 8 1 $ng $nd vdd vdd] \
                 [list mos pfet_01v8_lvt 24 3 $px $ng vdd vdd] [list mos pfet_01v8_lvt 24 3 $pz $ng vdd vdd] \
                 [list mos pfet_01v8_lvt 8 0.5 $x vcp $px vdd] [list mos pfet_01v8_lvt 8 0.5 $z vcp $pz vdd]
    lappend passive [list res 28.6 $ng $nz] [list mim 19 19 vdd $nz]
    if {$tag eq "i1"} {
        set pitch [expr {[span $nmos] + $device_gap}]
        foreach list {nmos pmos passive} { lappend $list [list at $pitch] }
    }
}
set y [row $y $left $nmos]
set y [row $y $left $pmos]
set y [row $y $left $passive]

# resistor array and hold divider
set y [resistor_array $y $left]
set y [divider $y $left]

# banks
set y [bank_array $left [expr {$y + 5.0}]]

draw_spines
draw_local
writeall force
gds write int_pair.gds
quit -noprompt
