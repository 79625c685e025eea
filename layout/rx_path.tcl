# rx_path layout

drc off
snap internal
set grid 0.005

# Each row of devices has a routing channel above it, with one met2 track for
# each net that the row uses. Device pins rise to their tracks on met3. Nets
# that span several channels join on met3 spine columns beside the rows.
set power_nets {vdd vss tail}
set mixer_nets {rf sum_p sum_n}
set wide_nets [concat $power_nets $mixer_nets]
set device_gap 2.0
set row_gap 2.5

# Width of a net's pins, tracks and spines
# The mixer current and the supplies get 2 um, everything else 0.5 um.
proc width {net} {
    global wide_nets
    return [expr {[lsearch $wide_nets $net] >= 0 ? 2.0 : 0.5}]
}

# Snap to the manufacturing grid
proc g {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Paint a rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

# Draw a square via centred on a point
proc via {type x y size} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack vias from met1 to met3 at a point
proc stack13 {x y} {
    via via1 $x $y 0.32
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 $x $y 0.5
}

# Stack a via from met3 to met4 at a point
proc stack34 {x y} {
    via via3 $x $y 0.5
}

# Bounding box in um of one layer of a cell, inside a search window
proc layer_bbox {cell layer x1 y1 x2 y2} {
    load $cell
    select clear
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    select area $layer
    set bbox [select bbox]
    select clear
    load rx_path
    if {[llength $bbox] != 4 || [lindex $bbox 0] == [lindex $bbox 2]} {
        error "no $layer in $cell inside $x1 $y1 $x2 $y2"
    }
    set result {}
    foreach value $bbox {lappend result [expr {$value * 0.005}]}
    return $result
}

# Generate a kit device once for each set of parameters
# The cells are named here, because the toolkit's short hash of the
# parameters gave two different devices the same cell name.
set made {}
proc make {generator args} {
    global made
    set key [list $generator {*}$args]
    if {![dict exists $made $key]} {
        set parameters [magic::gencell_defaults $generator sky130 [dict create {*}$args]]
        set name ${generator}_[dict size $made]
        cellname create $name
        pushstack $name
        sky130::${generator}_draw $parameters
        property library sky130
        property gencell $generator
        property parameters $parameters
        popstack
        dict set made $key $name
        load rx_path
    }
    return [dict get $made $key]
}

# Place a device with its origin at a point
proc place {name cell x y} {
    load rx_path
    box 0 0 0 0
    getcell $cell child 0 0 parent [g $x]um [g $y]um
    identify $name
}

# Device geometry, relative to the cell origin
set shapes {}
proc mos_shape {cell w} {
    global shapes
    if {[dict exists $shapes $cell]} {return [dict get $shapes $cell]}
    set ring [layer_bbox $cell locali -500 -500 500 500]
    lassign $ring rx1 ry1 rx2 ry2
    set half [expr {$w / 2.0}]
    set stripes [layer_bbox $cell metal1 [expr {$rx1 + 0.2}] -0.01 [expr {$rx2 - 0.2}] 0.01]
    set top [layer_bbox $cell metal1 [expr {$rx1 + 0.2}] [expr {$half + 0.05}] [expr {$rx2 - 0.2}] [expr {$half + 0.6}]]
    set bottom [layer_bbox $cell metal1 [expr {$rx1 + 0.2}] [expr {-$half - 0.6}] [expr {$rx2 - 0.2}] [expr {-$half - 0.05}]]
    set tie [layer_bbox $cell metal1 [expr {$rx1 + 0.2}] [expr {$ry1 - 0.1}] [expr {$rx2 - 0.2}] [expr {$ry1 + 0.3}]]
    set shape [dict create ring $ring stripes $stripes top $top bottom $bottom tie $tie]
    dict set shapes $cell $shape
    return $shape
}

proc cap_shape {cell} {
    global shapes
    if {[dict exists $shapes $cell]} {return [dict get $shapes $cell]}
    set plate [layer_bbox $cell metal3 -500 -500 500 500]
    lassign $plate px1 py1 px2 py2
    set contact [layer_bbox $cell metal4 [expr {$px2 - 0.7}] -1 $px2 1]
    set top [layer_bbox $cell metal4 [expr {$px1 + 1}] -1 [expr {$px2 - 2}] 1]
    set shape [dict create plate $plate contact $contact top $top]
    dict set shapes $cell $shape
    return $shape
}

proc res_shape {cell} {
    global shapes
    if {[dict exists $shapes $cell]} {return [dict get $shapes $cell]}
    set ring [layer_bbox $cell locali -500 -500 500 500]
    set high [layer_bbox $cell metal1 -50 0.01 50 500]
    set low [layer_bbox $cell metal1 -50 -500 50 -0.01]
    set shape [dict create ring $ring high $high low $low]
    dict set shapes $cell $shape
    return $shape
}

# Pins found while drawing: {net x y} on met3, each rising to its channel
set pins {}
proc pin {net x y} {
    global pins
    lappend pins [list $net [g $x] [g $y]]
}

# Draw a MOS with its straps and pins, lower-left corner at x y
# The gate joins on the left and rises there. Source, drain and body leave on
# the right side by side, so that no pin crosses the device. A mirrored MOS
# has its gate on the right and its pins on the left, in the reverse order.
proc mos {name type w l nf nets x y {mirror 0}} {
    lassign $nets drain gate source body
    set cell [make $type w [expr {double($w) / $nf}] l $l nf $nf viagb 100]
    set shape [mos_shape $cell [expr {double($w) / $nf}]]
    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    set oy [expr {$y - $ry1}]
    if {$mirror} {
        set body_x [expr {$x + 0.25 + [width $body] / 2.0}]
        set drain_x [expr {$body_x + ([width $body] + [width $drain]) / 2.0 + 0.5}]
        set source_x [expr {$drain_x + ([width $drain] + [width $source]) / 2.0 + 0.5}]
        set ox [expr {$source_x + [width $source] / 2.0 + 0.35 - $rx1}]
    } else {
        set ox [expr {$x + 1.0 - $rx1}]
        set right [expr {$ox + $rx2}]
        set source_x [expr {$right + 0.35 + [width $source] / 2.0}]
        set drain_x [expr {$source_x + ([width $source] + [width $drain]) / 2.0 + 0.5}]
        set body_x [expr {$drain_x + ([width $drain] + [width $body]) / 2.0 + 0.5}]
    }
    place $name $cell $ox $oy

    # straps over the upper and lower halves of the fingers
    # Only the mixer current gets straps over the whole half finger, because
    # on the input pair such straps added 100 fF from tail to x. Other straps
    # hold one via a stripe, at least 0.3 um off centre.
    global mixer_nets
    set half [expr {double($w) / $nf / 2.0}]
    if {$half >= 1.0 && [lsearch $mixer_nets $source] >= 0} {
        set inner 0.25
        set outer [expr {$half - 0.1}]
    } else {
        set inner [expr {max($half / 2.0, 0.3) - 0.16}]
        set outer [expr {$inner + 0.32}]
    }
    set source_y [expr {$oy + ($inner + $outer) / 2.0}]
    set drain_y [expr {$oy - ($inner + $outer) / 2.0}]

    # stripes alternate source and drain from the left
    lassign [dict get $shape stripes] sx1 sy1 sx2 sy2
    set pitch [expr {($sx2 - $sx1 - 0.23) / $nf}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$ox + $sx1 + 0.115 + $k * $pitch}]
        if {$k % 2 == 0} {
            rect via1 [expr {$sx - 0.16}] [expr {$oy + $inner}] [expr {$sx + 0.16}] [expr {$oy + $outer}]
        } else {
            rect via1 [expr {$sx - 0.16}] [expr {$oy - $outer}] [expr {$sx + 0.16}] [expr {$oy - $inner}]
        }
    }
    set first [expr {$ox + $sx1 + 0.115}]
    set last_source [expr {$first + 2 * ($nf / 2) * $pitch}]
    set last_drain [expr {$first + (2 * (($nf - 1) / 2) + 1) * $pitch}]
    set source_start [expr {$source_x - [width $source] / 2.0}]
    set source_end [expr {$source_x + [width $source] / 2.0}]
    set drain_start [expr {$drain_x - [width $drain] / 2.0}]
    set drain_end [expr {$drain_x + [width $drain] / 2.0}]
    if {$mirror} {
        rect metal2 $source_start [expr {$oy + $inner}] [expr {$last_source + 0.16}] [expr {$oy + $outer}]
        rect metal2 $drain_start [expr {$oy - $outer}] [expr {$last_drain + 0.16}] [expr {$oy - $inner}]
    } else {
        rect metal2 [expr {$first - 0.16}] [expr {$oy + $inner}] $source_end [expr {$oy + $outer}]
        rect metal2 [expr {$first + $pitch - 0.16}] [expr {$oy - $outer}] $drain_end [expr {$oy - $inner}]
    }
    rect via2 $source_start [expr {min($oy + $inner, $source_y - 0.25)}] \
        $source_end [expr {max($oy + $outer, $source_y + 0.25)}]
    rect via2 $drain_start [expr {min($oy - $outer, $drain_y - 0.25)}] \
        $drain_end [expr {max($oy - $inner, $drain_y + 0.25)}]
    pin $source $source_x $source_y
    pin $drain $drain_x $drain_y

    # gate pads joined top and bottom, then at the side
    lassign [dict get $shape top] tx1 ty1 tx2 ty2
    lassign [dict get $shape bottom] bx1 by1 bx2 by2
    if {$mirror} {
        set gate_x [expr {$ox + $rx2 + 0.6}]
        set top_x [expr {$ox + $tx1}]
        set bottom_x [expr {$ox + $bx1}]
        set outside [expr {$gate_x + 0.15}]
    } else {
        set gate_x [expr {$ox + $rx1 - 0.6}]
        set top_x [expr {$ox + $tx2}]
        set bottom_x [expr {$ox + $bx2}]
        set outside [expr {$gate_x - 0.15}]
    }
    rect metal1 $outside [expr {$oy + $ty1}] $top_x [expr {$oy + $ty2}]
    rect metal1 $outside [expr {$oy + $by1}] $bottom_x [expr {$oy + $by2}]
    set gate_y [expr {$oy + $ry2 + 0.6}]
    rect metal1 [expr {$gate_x - 0.15}] [expr {$oy + $by1}] [expr {$gate_x + 0.15}] $gate_y
    rect metal1 [expr {$gate_x - 0.25}] [expr {$gate_y - 0.25}] [expr {$gate_x + 0.25}] [expr {$gate_y + 0.25}]
    stack13 $gate_x $gate_y
    pin $gate $gate_x $gate_y

    # body from the ring's lower metal
    lassign [dict get $shape tie] ux1 uy1 ux2 uy2
    set tie_y [expr {$oy + ($uy1 + $uy2) / 2.0}]
    set tie_x [expr {$mirror ? $ox + $ux1 + 0.3 : $ox + $ux2 - 0.3}]
    rect metal1 $tie_x [expr {$tie_y - 0.15}] $body_x [expr {$tie_y + 0.15}]
    rect metal1 [expr {$body_x - 0.25}] [expr {$tie_y - 0.25}] [expr {$body_x + 0.25}] [expr {$tie_y + 0.25}]
    stack13 $body_x $tie_y
    pin $body $body_x $tie_y

    if {$mirror} {
        return [list [expr {$ox + $rx2 + 1.0}] [expr {$oy + $ry2 + 1.0}]]
    }
    return [list [expr {$body_x + [width $body] / 2.0 + 0.25}] [expr {$oy + $ry2 + 1.0}]]
}

# Draw a MIM capacitor, lower-left plate corner at x y
# Both plates are taken up on met4 above the capacitor, top plate first. The
# via to met3 sits 2 um clear of the plate, for the MIM spacing rules.
proc mim {name w l nets x y} {
    lassign $nets top_net bottom_net
    set cell [make sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set shape [cap_shape $cell]
    lassign [dict get $shape plate] px1 py1 px2 py2
    set ox [expr {$x - $px1}]
    set oy [expr {$y - $py1}]
    place $name $cell $ox $oy
    set rise [expr {$oy + $py2 + 2.0}]

    lassign [dict get $shape top] tx1 ty1 tx2 ty2
    set tx [expr {$ox + ($tx1 + $tx2) / 2.0}]
    set lead [expr {max(1.0, [width $top_net]) / 2.0}]
    rect metal4 [expr {$tx - $lead}] [expr {$oy + $ty2 - 0.5}] [expr {$tx + $lead}] [expr {$rise + 0.25}]
    rect via3 [expr {$tx - [width $top_net] / 2.0}] [expr {$rise - 0.25}] [expr {$tx + [width $top_net] / 2.0}] [expr {$rise + 0.25}]
    pin $top_net $tx $rise

    lassign [dict get $shape contact] cx1 cy1 cx2 cy2
    set cx [expr {$ox + ($cx1 + $cx2) / 2.0}]
    rect metal4 [expr {$cx - 0.25}] [expr {$oy + $cy2 - 0.5}] [expr {$cx + 0.25}] [expr {$rise + 0.25}]
    stack34 $cx $rise
    pin $bottom_net $cx $rise

    return [list [expr {max($ox + $px2, $cx + [width $bottom_net] / 2.0 + 0.25)}] [expr {$rise + 0.5}]]
}

# Draw a res_high_po, lower-left corner at x y
# The high end rises from its pad and the low end leaves on the right on met2,
# or on the left when the resistor is mirrored.
proc resistor {name w l nets x y {mirror 0}} {
    lassign $nets high_net low_net
    set generator [format "sky130_fd_pr__res_high_po_%s" [string map {. p} [format %.2f $w]]]
    set cell [make $generator l $l]
    set shape [res_shape $cell]
    lassign [dict get $shape ring] rx1 ry1 rx2 ry2
    set low_half [expr {[width $low_net] / 2.0}]
    if {$mirror} {
        set low_x [expr {$x + 0.25 + $low_half}]
        set ox [expr {$low_x + $low_half + 0.35 - $rx1}]
    } else {
        set ox [expr {$x - $rx1}]
        set low_x [expr {$ox + $rx2 + 0.35 + $low_half}]
    }
    set oy [expr {$y - $ry1}]
    place $name $cell $ox $oy

    lassign [dict get $shape high] hx1 hy1 hx2 hy2
    set hx [expr {$ox + ($hx1 + $hx2) / 2.0}]
    set hy [expr {$oy + ($hy1 + $hy2) / 2.0}]
    stack13 $hx $hy
    pin $high_net $hx $hy

    lassign [dict get $shape low] lx1 ly1 lx2 ly2
    set lx [expr {$ox + ($lx1 + $lx2) / 2.0}]
    set ly [expr {$oy + ($ly1 + $ly2) / 2.0}]
    set low_start [expr {$low_x - $low_half}]
    set low_end [expr {$low_x + $low_half}]
    via via1 $lx $ly 0.32
    if {$mirror} {
        rect metal2 $low_start [expr {$ly - 0.25}] [expr {$lx + 0.25}] [expr {$ly + 0.25}]
    } else {
        rect metal2 [expr {$lx - 0.25}] [expr {$ly - 0.25}] $low_end [expr {$ly + 0.25}]
    }
    rect via2 $low_start [expr {$ly - 0.25}] $low_end [expr {$ly + 0.25}]
    pin $low_net $low_x $ly

    if {$mirror} {
        return [list [expr {$ox + $rx2}] [expr {$oy + $ry2 + 1.0}]]
    }
    return [list [expr {$low_end + 0.25}] [expr {$oy + $ry2 + 1.0}]]
}

# Width of a device spec
proc footprint {spec} {
    lassign $spec kind parameters nets
    switch $kind {
        mos {
            lassign $parameters type w l nf
            lassign $nets drain gate source body
            set cell [make $type w [expr {double($w) / $nf}] l $l nf $nf viagb 100]
            lassign [dict get [mos_shape $cell [expr {double($w) / $nf}]] ring] x1 y1 x2 y2
            set pins [expr {[width $source] + [width $drain] + [width $body] + 1.0}]
            return [expr {$x2 - $x1 + 1.6 + $pins}]
        }
        mim {
            lassign $parameters w l
            set shape [cap_shape [make sky130_fd_pr__cap_mim_m3_1 w $w l $l]]
            lassign [dict get $shape plate] x1 y1 x2 y2
            lassign [dict get $shape contact] cx1 cy1 cx2 cy2
            set reach [expr {($cx1 + $cx2) / 2.0 + [width [lindex $nets 1]] / 2.0 + 0.25}]
            return [expr {max($x2, $reach) - $x1}]
        }
        res {
            lassign $parameters w l
            set generator [format "sky130_fd_pr__res_high_po_%s" [string map {. p} [format %.2f $w]]]
            lassign [dict get [res_shape [make $generator l $l]] ring] x1 y1 x2 y2
            return [expr {$x2 - $x1 + 0.6 + [width [lindex $nets 1]]}]
        }
    }
}

# Draw one device spec at a lower-left corner
proc draw {name spec x y {mirror 0}} {
    lassign $spec kind parameters nets
    switch $kind {
        mos {return [mos $name {*}$parameters $nets $x $y $mirror]}
        mim {return [mim $name {*}$parameters $nets $x $y]}
        res {return [resistor $name {*}$parameters $nets $x $y $mirror]}
    }
}

# Devices: {kind {parameters} {nets}}, MOS nets in the order drain gate source body
set devices [dict create]
proc device {name kind parameters nets} {
    global devices
    dict set devices $name [list $kind $parameters $nets]
}

# LO drivers
foreach side {p n} {
    set in lo_$side
    set stage1 drive_${side}_n1
    set stage2 drive_${side}_n2
    set stage3 drive_${side}_n3
    set out gate_$side
    device drive_${side}_n1 mos {sky130_fd_pr__nfet_01v8 2 0.15 1} [list $stage1 $in vss vss]
    device drive_${side}_p1 mos {sky130_fd_pr__pfet_01v8 4 0.15 1} [list $stage1 $in vdd vdd]
    device drive_${side}_n2 mos {sky130_fd_pr__nfet_01v8 8 0.15 2} [list $stage2 $stage1 vss vss]
    device drive_${side}_p2 mos {sky130_fd_pr__pfet_01v8 12 0.15 2} [list $stage2 $stage1 vdd vdd]
    device drive_${side}_n3 mos {sky130_fd_pr__nfet_01v8 16 0.15 4} [list $stage3 $stage2 vss vss]
    device drive_${side}_p3 mos {sky130_fd_pr__pfet_01v8 32 0.15 4} [list $stage3 $stage2 vdd vdd]
    device drive_${side}_n4 mos {sky130_fd_pr__nfet_01v8 30 0.15 4} [list $out $stage3 vss vss]
    device drive_${side}_p4 mos {sky130_fd_pr__pfet_01v8 42 0.15 4} [list $out $stage3 vdd vdd]
}

# Mixer switches
device switch_p mos {sky130_fd_pr__nfet_01v8_lvt 140 0.15 28} {rf gate_p sum_p vss}
device switch_n mos {sky130_fd_pr__nfet_01v8_lvt 140 0.15 28} {rf gate_n sum_n vss}

# Feedback and baseband capacitors, top plate first
foreach index {1 2 3 4} {
    device cf_p$index mim {28 27} {fb_n sum_p}
    device cf_n$index mim {28 27} {fb_p sum_n}
}
for {set index 1} {$index <= 16} {incr index} {
    device cbb_p$index mim {30 30} {sum_p vss}
    device cbb_n$index mim {30 30} {sum_n vss}
}
device rf_p res {2.85 16.3} {fb_n sum_p}
device rf_n res {2.85 16.3} {fb_p sum_n}

# OTA devices
# Edit this table and the OTA rows below when the amplifier changes.
set pmos sky130_fd_pr__pfet_01v8_lvt
set nmos sky130_fd_pr__nfet_01v8
set nmos_lvt sky130_fd_pr__nfet_01v8_lvt
set ota {
    pref        mos {PMOS 10 0.5 2}       {ibias ibias vdd vdd}
    ptail       mos {PMOS 440 0.5 44}     {tail ibias vdd vdd}
    pin_a1      mos {PMOS 480 2 48}       {x_p sum_p tail tail}
    pin_a2      mos {PMOS 480 2 48}       {x_p sum_p tail tail}
    pin_a3      mos {PMOS 480 2 48}       {x_p sum_p tail tail}
    pin_a4      mos {PMOS 480 2 48}       {x_p sum_p tail tail}
    pin_b1      mos {PMOS 480 2 48}       {x_n sum_n tail tail}
    pin_b2      mos {PMOS 480 2 48}       {x_n sum_n tail tail}
    pin_b3      mos {PMOS 480 2 48}       {x_n sum_n tail tail}
    pin_b4      mos {PMOS 480 2 48}       {x_n sum_n tail tail}
    dummy_1     mos {PMOS 20 2 2}         {tail tail tail tail}
    dummy_2     mos {PMOS 20 2 2}         {tail tail tail tail}
    dummy_3     mos {PMOS 20 2 2}         {tail tail tail tail}
    dummy_4     mos {PMOS 20 2 2}         {tail tail tail tail}
    prep_p      mos {PMOS 45 2 5}         {rep sum_p tail tail}
    prep_n      mos {PMOS 45 2 5}         {rep sum_n tail tail}
    nrep        mos {NMOS 10 2 1}         {rep rep vss vss}
    nrep_mirror mos {NMOS 10 2 1}         {pbias rep vss vss}
    pbias_diode mos {PMOS 10 2 1}         {pbias pbias vdd vdd}
    pbias       mos {PMOS 10 2 1}         {nbias pbias vdd vdd}
    nbias       mos {NMOS 10 2 1}         {nbias nbias nbias_deg vss}
    rnbias      res {1.41 20}             {nbias_deg vss}
    pup_p       mos {PMOS 4 0.5 1}        {x_p ibias vdd vdd}
    pup_n       mos {PMOS 4 0.5 1}        {x_n ibias vdd vdd}
    nload_p     mos {NMOS 130 2 13}       {x_p nbias load_p vss}
    nload_n     mos {NMOS 130 2 13}       {x_n nbias load_n vss}
    rload_p     res {5.73 4.1}            {load_p vss}
    rload_n     res {5.73 4.1}            {load_n vss}
    ntrim_p     mos {NMOS_LVT 20 0.5 2}   {x_p cmfb vss vss}
    ntrim_n     mos {NMOS_LVT 20 0.5 2}   {x_n cmfb vss vss}
    cc_p        mim {33 33}               {x_p cz_p}
    cc_n        mim {33 33}               {x_n cz_n}
    rz_p        res {5.73 2.3}            {cz_p out_p}
    rz_n        res {5.73 2.3}            {cz_n out_n}
    nout_p      mos {NMOS 480 0.9 48}     {out_p x_p vss vss}
    nout_n      mos {NMOS 480 0.9 48}     {out_n x_n vss vss}
    pout_p      mos {PMOS 640 1 64}       {out_p ibias vdd vdd}
    pout_n      mos {PMOS 640 1 64}       {out_n ibias vdd vdd}
    rsense_p1   res {0.69 25}             {fb_p sense_p1}
    rsense_p2   res {0.69 25}             {sense_p1 sense_p2}
    rsense_p3   res {0.69 25}             {sense_p2 sense_p3}
    rsense_p4   res {0.69 25}             {sense_p3 cm_sense}
    rsense_n1   res {0.69 25}             {fb_n sense_n1}
    rsense_n2   res {0.69 25}             {sense_n1 sense_n2}
    rsense_n3   res {0.69 25}             {sense_n2 sense_n3}
    rsense_n4   res {0.69 25}             {sense_n3 cm_sense}
    csense_p    mim {12 12}               {fb_p cm_sense}
    csense_n    mim {12 12}               {fb_n cm_sense}
    pctail      mos {PMOS 12 0.5 1}       {ctail ibias vdd vdd}
    pcm_sense   mos {PMOS 8 2 1}          {cmfb cm_sense ctail ctail}
    pcm_ref     mos {PMOS 8 2 1}          {cref vcm ctail ctail}
    ncm_ref     mos {NMOS 4 1 1}          {cref cref vss vss}
    ncm_mirror  mos {NMOS 4 1 1}          {cmfb cref vss vss}
    rcm         res {1.41 12.2}           {cmfb cmfb_zero}
    ccm1        mim {30 30}               {cmfb_zero vss}
    ccm2        mim {30 30}               {cmfb_zero vss}
    ccm3        mim {30 30}               {cmfb_zero vss}
    ccm4        mim {30 30}               {cmfb_zero vss}
    ccm5        mim {30 30}               {cmfb_zero vss}
    ccm6        mim {30 30}               {cmfb_zero vss}
    ccm7        mim {30 30}               {cmfb_zero vss}
    ccm8        mim {30 30}               {cmfb_zero vss}
    ccm9        mim {30 30}               {cmfb_zero vss}
    ccm10       mim {30 30}               {cmfb_zero vss}
    ccm11       mim {30 30}               {cmfb_zero vss}
    ccm12       mim {30 30}               {cmfb_zero vss}
}
foreach {name kind parameters nets} $ota {
    set parameters [string map [list NMOS_LVT $nmos_lvt PMOS $pmos NMOS $nmos] $parameters]
    device amp_$name $kind $parameters $nets
}

# Rows from the LO edge upwards, each centred on the axis
# The input pair is ABBA over BAAB with dummies at the ends. Each CMFB sense
# resistor is four equal pieces in series, to keep its row as low as the
# capacitors. The CMFB row sits next to the first-stage loads, and its mirror
# stays within one channel, to keep the CMFB nodes short.
set rows {
    {drive_p_n1 drive_p_p1 drive_p_n2 drive_p_p2 drive_p_n3 drive_p_p3 drive_p_n4 drive_p_p4
     switch_p switch_n
     drive_n_p4 drive_n_n4 drive_n_p3 drive_n_n3 drive_n_p2 drive_n_n2 drive_n_p1 drive_n_n1}
    {cbb_p1 cbb_p2 cbb_p3 cbb_p4 cbb_n1 cbb_n2 cbb_n3 cbb_n4}
    {cbb_p5 cbb_p6 cbb_p7 cbb_p8 cbb_n5 cbb_n6 cbb_n7 cbb_n8}
    {cbb_p9 cbb_p10 cbb_p11 cbb_p12 cbb_n9 cbb_n10 cbb_n11 cbb_n12}
    {cbb_p13 cbb_p14 cbb_p15 cbb_p16 cbb_n13 cbb_n14 cbb_n15 cbb_n16}
    {cf_p1 cf_n1 rf_p cf_p2 cf_n2 cf_n3 cf_p3 rf_n cf_n4 cf_p4}
    {amp_dummy_1 amp_pin_a1 amp_pin_b1 amp_pin_b2 amp_pin_a2 amp_dummy_2}
    {amp_dummy_3 amp_pin_b3 amp_pin_a3 amp_pin_a4 amp_pin_b4 amp_dummy_4}
    {amp_rload_p amp_nload_p amp_ntrim_p amp_pup_p amp_pup_n amp_ntrim_n amp_nload_n amp_rload_n}
    {amp_rsense_p1 amp_rsense_p2 amp_rsense_p3 amp_rsense_p4 amp_csense_p amp_pctail amp_pcm_sense
     amp_pcm_ref amp_ncm_ref amp_ncm_mirror amp_rcm amp_csense_n amp_rsense_n4 amp_rsense_n3 amp_rsense_n2 amp_rsense_n1}
    {amp_cc_p amp_rz_p amp_nout_p amp_pout_p amp_pout_n amp_nout_n amp_rz_n amp_cc_n}
    {amp_prep_p amp_nrep amp_nrep_mirror amp_pbias_diode amp_pbias amp_pref amp_nbias amp_rnbias amp_ptail amp_prep_n}
    {amp_ccm1 amp_ccm2 amp_ccm3 amp_ccm4 amp_ccm5 amp_ccm6 amp_ccm7 amp_ccm8 amp_ccm9 amp_ccm10 amp_ccm11 amp_ccm12}
}

set ports {vdd vss rf lo_p lo_n sum_p sum_n out_p out_n fb_p fb_n vcm ibias}

# Sides whose spines a net rises on
# Nets of the p side rise on the left and those of the n side on the right,
# so that the two halves see mirrored wiring. Every net shared by the halves
# has a spine on each side, except rf, which enters between the two switches
# and is labelled on its track at the axis.
set centre_ports {rf}
proc sides {net} {
    global centre_ports
    if {[lsearch $centre_ports $net] >= 0} {return {}}
    foreach token [lrange [split $net _] 1 end] {
        if {[regexp {^p[0-9]*$} $token]} {return left}
        if {[regexp {^n[0-9]*$} $token]} {return right}
    }
    return {left right}
}

# Rows whose tracks are taken from the outer pins inwards
# The LO row needs it: in pin order the n-side driver took the top tracks, and
# its stubs climbed past rf and sum_n, which slowed that driver until its 25%
# pulse collapsed at ss 85 C. Taken from the outside, the two drivers get
# mirrored tracks below the mixer nets.
set outside_in {0}
proc outer_first {a b} {
    set a_x [expr {abs([lindex $a 1])}]
    set b_x [expr {abs([lindex $b 1])}]
    if {$a_x > $b_x} {return -1}
    if {$a_x < $b_x} {return 1}
    return 0
}

# Rows whose devices right of the axis keep the generator's orientation
# The CMFB amplifier is not a mirrored pair, and the drop of its output
# depends on where its pins lie.
set unmirrored {9}

# Partner of a net in the other half: the first p or n token swapped
proc partner {net} {
    set tokens [split $net _]
    for {set index 1} {$index < [llength $tokens]} {incr index} {
        set token [lindex $tokens $index]
        if {[regexp {^([pn])([0-9]*)$} $token -> side digits]} {
            set other [expr {$side eq "p" ? "n" : "p"}]
            return [join [lreplace $tokens $index $index $other$digits] _]
        }
    }
    return {}
}

# Order the tracks of one channel as a mirror image
# A p/n pair whose nets stay in their own halves shares one level, the p net
# left of the axis and the n net right of it. A pair that crosses the axis
# takes one level below and one above the shared levels, in reverse order,
# so that each net of a pair has its partner's neighbours. The lower level
# goes to the net whose pins lie further left, or, in a row mirrored into
# itself, to the net with the wider span, so that two such rows swap their
# halves. Shared nets keep the order of the pins.
proc mirror_order {order} {
    set nets {}
    set xs [dict create]
    foreach item $order {
        lassign $item net px
        if {![dict exists $xs $net]} {lappend nets $net}
        dict lappend xs $net $px
    }
    set levels {}
    set lower {}
    set upper {}
    set done {}
    foreach net $nets {
        if {[lsearch $done $net] >= 0} continue
        set other [partner $net]
        if {$other eq {} || ![dict exists $xs $other]} {
            lappend levels [list $net]
            lappend done $net
            continue
        }
        lappend done $net $other
        set mean_net [expr {[tcl::mathop::+ {*}[dict get $xs $net]] / [llength [dict get $xs $net]]}]
        set mean_other [expr {[tcl::mathop::+ {*}[dict get $xs $other]] / [llength [dict get $xs $other]]}]
        if {abs($mean_net - $mean_other) < 1.0} {
            set span_net [expr {[tcl::mathfunc::max {*}[dict get $xs $net]] - [tcl::mathfunc::min {*}[dict get $xs $net]]}]
            set span_other [expr {[tcl::mathfunc::max {*}[dict get $xs $other]] - [tcl::mathfunc::min {*}[dict get $xs $other]]}]
            set swap [expr {$span_other > $span_net}]
        } else {
            set swap [expr {$mean_net > $mean_other}]
        }
        if {$swap} {
            lassign [list $other $net] net other
        }
        set reach [expr {([width $net] + [width $other]) / 2.0 + 0.5}]
        set net_right [tcl::mathfunc::max {*}[dict get $xs $net]]
        set other_left [tcl::mathfunc::min {*}[dict get $xs $other]]
        if {[sides $net] eq "left" && [sides $other] eq "right" && $net_right < -$reach / 2.0 && $other_left > $reach / 2.0} {
            lappend levels [list $net $other]
        } else {
            lappend lower [list $net]
            set upper [linsert $upper 0 [list $other]]
        }
    }
    return [concat $lower $levels $upper]
}

# Start the top cell
load rx_path

# Draw the rows and their channels
set tracks {}
set channels [dict create]
set row_span [dict create]
set row_pins [dict create]
set row_y 0.0
set left_edge 0.0
set right_edge 0.0
set channel 0
foreach row $rows {
    set width [expr {$device_gap * ([llength $row] - 1)}]
    foreach name $row {
        set width [expr {$width + [footprint [dict get $devices $name]]}]
    }
    set x [expr {-$width / 2.0}]
    set left_edge [expr {min($left_edge, $x)}]
    set top $row_y
    set first [llength $pins]
    puts "rx_path: row [expr {$channel + 1}] of [llength $rows], [llength $row] devices, [format %.1f $width] um wide"
    foreach name $row {
        # mirror the devices right of the axis
        set spec [dict get $devices $name]
        set mirror [expr {$x > -0.01 && [lsearch $unmirrored $channel] < 0}]
        lassign [draw $name $spec $x $row_y $mirror] x_end y_end
        set x [expr {$x_end + $device_gap}]
        set top [expr {max($top, $y_end)}]
    }
    set right_edge [expr {max($right_edge, $x)}]
    dict set row_span $channel [list [expr {-$width / 2.0}] [expr {$x - $device_gap}]]

    # one track level a net or a mirrored pair, in the order the pins appear
    set cursor [expr {$top + 0.5}]
    set track_y [dict create]
    set order [lrange $pins $first end]
    if {[lsearch $outside_in $channel] >= 0} {
        set order [lsort -command outer_first $order]
    }
    foreach level [mirror_order $order] {
        set wide [tcl::mathfunc::max {*}[lmap net $level {width $net}]]
        foreach net $level {
            dict set track_y $net [expr {$cursor + $wide / 2.0}]
            dict lappend channels $net $channel
        }
        set cursor [expr {$cursor + $wide + 0.6}]
    }

    # stubs from the pins up to their tracks
    set span [dict create]
    foreach item [lrange $pins $first end] {
        lassign $item net px py
        set ty [dict get $track_y $net]
        set half [expr {[width $net] / 2.0}]
        rect metal3 [expr {$px - $half}] [expr {$py - 0.25}] [expr {$px + $half}] [expr {$ty + $half}]
        rect via2 [expr {$px - $half}] [expr {$ty - $half}] [expr {$px + $half}] [expr {$ty + $half}]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] x1 x2
            dict set span $net [list [expr {min($x1, $px)}] [expr {max($x2, $px)}]]
        } else {
            dict set span $net [list $px $px]
        }
    }
    dict for {net ty} $track_y {
        lappend tracks [list $net $ty {*}[dict get $span $net] $channel]
    }
    dict set row_pins $channel [lrange $pins $first end]
    set row_y [expr {$cursor + $row_gap}]
    incr channel
}

# Drop a net from a pin of the upper row straight onto its track below
# A drop replaces the spine, which would take the net out to the edge of the
# rows and back. It is used on the CMFB output, whose wiring capacitance
# costs the common-mode loop its phase margin.
set dropped {cmfb}
foreach net $dropped {
    set list [lsort -integer [dict get $channels $net]]
    lassign $list lower upper
    if {[llength $list] != 2 || $upper != $lower + 1} {
        error "$net is not on two neighbouring channels"
    }
    set index -1
    foreach track $tracks {
        incr index
        lassign $track tnet ty x1 x2 tchannel
        if {$tnet eq $net && $tchannel == $lower} break
    }

    # first pin of the upper row with no stub of the lower row beside it
    set drop {}
    foreach pin [dict get $row_pins $upper] {
        lassign $pin pnet px py
        if {$pnet ne $net} continue
        set clear 1
        foreach other [dict get $row_pins $lower] {
            lassign $other onet ox oy
            if {abs($ox - $px) < ([width $onet] + [width $net]) / 2.0 + 0.4} {
                set clear 0
                break
            }
        }
        if {$clear} {
            set drop [list $px $py]
            break
        }
    }
    if {$drop eq {}} {error "no clear place to drop $net"}
    lassign $drop px py
    set half [expr {[width $net] / 2.0}]
    rect metal3 [expr {$px - $half}] [expr {$ty - $half}] [expr {$px + $half}] [expr {$py + 0.25}]
    rect via2 [expr {$px - $half}] [expr {$ty - $half}] [expr {$px + $half}] [expr {$ty + $half}]
    lset tracks $index [list $net $ty [expr {min($x1, $px)}] [expr {max($x2, $px)}] $lower]
    puts "rx_path: $net dropped at x = [format %.2f $px] um"
}

# Spine columns for ports and for nets on several channels
# Inner nets get spines just outside the rows they span, ports at the edges
set local [dict create left {} right {}]
dict for {net list} $channels {
    if {[llength $list] < 2 || [lsearch $ports $net] >= 0 || [lsearch $dropped $net] >= 0} continue
    set first [tcl::mathfunc::min {*}$list]
    set last [tcl::mathfunc::max {*}$list]
    set low 1e9
    set high -1e9
    for {set index $first} {$index <= $last} {incr index} {
        lassign [dict get $row_span $index] row_left row_right
        set low [expr {min($low, $row_left)}]
        set high [expr {max($high, $row_right)}]
    }
    foreach side [sides $net] {
        set base [expr {$side eq "left" ? -$low : $high}]
        set name [expr {$side eq "right" && [partner $net] ne {} ? [partner $net] : $net}]
        dict lappend local $side [list [g $base] $net $name]
    }
}
set spines [dict create]
set outer [dict create left $left_edge right $right_edge]
foreach side {left right} {
    set step [expr {$side eq "left" ? -1.0 : 1.0}]
    set previous -1e9
    # sort by row edge, then by the p name, so that the two sides match
    foreach item [lsort -real -index 0 [lsort -index 2 [dict get $local $side]]] {
        lassign $item base net
        set wide [width $net]
        set edge [expr {max($base + 1.5, $previous + 1.0)}]
        dict lappend spines $net [list [expr {$step * ($edge + $wide / 2.0)}] $wide]
        set previous [expr {$edge + $wide}]
        dict set outer $side [expr {$side eq "left" ? min([dict get $outer left], -$previous) : max([dict get $outer right], $previous)}]
    }
}
# Port spines from the rows outwards, in the same order on both sides
# Each sum node runs between the two supplies, away from the bias lines and
# from its own half's output.
set spine_order {lo_p lo_n vss sum_p sum_n vdd fb_p fb_n out_p out_n ibias vcm}
foreach net $ports {
    if {[lsearch $spine_order $net] < 0 && [lsearch $centre_ports $net] < 0} {
        error "port $net has no place in the spine order"
    }
}
set spine_x [dict create left [expr {[dict get $outer left] - 3.0}] right [expr {[dict get $outer right] + 3.0}]]
foreach net $spine_order {
    if {![dict exists $channels $net]} continue
    set wide [width $net]
    foreach side [sides $net] {
        set step [expr {$side eq "left" ? -1.0 : 1.0}]
        set x [dict get $spine_x $side]
        dict lappend spines $net [list [expr {$x + $step * $wide / 2.0}] $wide]
        dict set spine_x $side [expr {$x + $step * ($wide + 1.0)}]
    }
}

# Tracks, extended to their spines
set reach [dict create]
foreach track $tracks {
    lassign $track net ty x1 x2
    set wide [width $net]
    set half [expr {$wide / 2.0}]
    if {[dict exists $spines $net]} {
        foreach spine [dict get $spines $net] {
            set sx [lindex $spine 0]
            set x1 [expr {min($x1, $sx)}]
            set x2 [expr {max($x2, $sx)}]
            rect via2 [expr {$sx - $half}] [expr {$ty - $half}] [expr {$sx + $half}] [expr {$ty + $half}]
        }
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] y1 y2
            dict set reach $net [list [expr {min($y1, $ty)}] [expr {max($y2, $ty)}]]
        } else {
            dict set reach $net [list $ty $ty]
        }
    }
    rect metal2 [expr {$x1 - $half}] [expr {$ty - $half}] [expr {$x2 + $half}] [expr {$ty + $half}]
}
dict for {net list} $spines {
    lassign [dict get $reach $net] y1 y2
    set y2 [expr {max($y2, $y1 + 4.0)}]
    foreach spine $list {
        lassign $spine sx wide
        rect metal3 [expr {$sx - $wide / 2.0}] [expr {$y1 - 0.25}] [expr {$sx + $wide / 2.0}] [expr {$y2 + 0.25}]
    }
}

# Port labels on the spines, centre ports on their track at the axis
# Labels go in the order of the ports, which sets the extracted port order.
foreach net $ports {
    if {[lsearch $centre_ports $net] >= 0} {
        set found 0
        foreach track $tracks {
            lassign $track tnet ty x1 x2
            if {$tnet ne $net || $x1 > 0 || $x2 < 0} continue
            box [g -0.25]um [g [expr {$ty - 0.25}]]um [g 0.25]um [g [expr {$ty + 0.25}]]um
            label $net c metal2
            port make
            set found 1
            break
        }
        if {!$found} {error "centre port $net has no track across the axis"}
        continue
    }
    if {![dict exists $spines $net]} {error "port $net has no pins"}
    lassign [lindex [dict get $spines $net] 0] sx wide
    lassign [dict get $reach $net] y1 y2
    box [g [expr {$sx - 0.25}]]um [g $y1]um [g [expr {$sx + 0.25}]]um [g [expr {$y1 + 0.5}]]um
    label $net c metal3
    port make
}

# Write the layout
file mkdir build/layout
select top cell
gds write build/layout/rx_path.gds
puts "rx_path: [llength $pins] pins, [llength $tracks] tracks, [dict size $spines] spines"
quit -noprompt
