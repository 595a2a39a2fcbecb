# Foretune sustaining amplifier layout

# Set the device sizes (w is the total width, as in spice/foretune_amp.spice)
set size(M1)     {type nfet_01v8 w 32 l 0.15 nf 16}
set size(MC)     {type nfet_01v8 w 32 l 0.15 nf 16}
set size(Mr1)    {type nfet_01v8 w 2 l 0.15 nf 1}
set size(M2)     {type nfet_01v8 w 48 l 0.15 nf 24}
set size(MC2)    {type nfet_01v8 w 48 l 0.15 nf 24}
set size(Cs1)    {type nfet_01v8 w 120 l 1 nf 12}
set size(Cs2)    {type nfet_01v8 w 180 l 1 nf 18}
set size(Cb)     {type nfet_01v8 w 40 l 4 nf 4}
set size(Ccn)    {type nfet_01v8 w 30 l 4 nf 3}
set size(Mtrim)  {type nfet_01v8 w 5 l 1 nf 1}
set size(Mq)     {type nfet_01v8 w 12 l 0.15 nf 2}
set size(Mqr)    {type nfet_01v8 w 24 l 0.15 nf 4}
set size(Pq)     {type pfet_01v8 w 1 l 0.3 nf 1}
set size(Px)     {type pfet_01v8 w 50 l 0.3 nf 5}
set size(pre)    {type pfet_01v8 w 4 l 0.15 nf 1}
set size(inv_n)  {type nfet_01v8 w 0.5 l 0.15 nf 1}
set size(inv_p)  {type pfet_01v8 w 1 l 0.15 nf 1}
set size(kick_n) {type nfet_01v8 w 2 l 0.15 nf 1}
set size(kick_p) {type pfet_01v8 w 4 l 0.15 nf 1}
set size(Cc)     {w 8.5 l 8.5}
set size(Cc2)    {w 10 l 10}
set size(Ck)     {w 2.2 l 2.2}
set size(Cq)     {w 4.6 l 4.6}
set size(Rt)     {w 0.35 l 105}
set size(Rg2)    {w 0.35 l 54}
set size(Rb)     {w 1 l 30.8}
set size(Rx)     {w 1 l 22.5}
set size(Rc)     {w 1.41 l 1.97}
set size(R2)     {w 1.41 l 2.5}
set size(Rq)     {w 0.35 l 215}
set size(Rq1)    {w 0.35 l 232}

# Split the long resistors into segments
# The count is even, so that both ends land at the foot, and each segment is at most 22 um long and on the 10 nm grid.
foreach name {Rt Rg2 Rb Rx Rq Rq1} {
    set length [dict get $size($name) l]
    for {set count 2} {$count < 100} {incr count 2} {
        set seg [expr {$length / $count}]
        if {$seg <= 22 && abs($seg * 100 - round($seg * 100)) < 1e-6} break
    }
    dict set segments $name $count
}

# Paint rectangles in microns
proc um {value} {return [format %.3fum [expr {round($value * 200) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc hbar {layer x1 x2 y width} {rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]}
proc vbar {layer x y1 y2 width} {rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2}

# Queue contacts until the end, so that no later metal paints over them
set cuts {}
proc cut {layer x1 y1 x2 y2} {lappend ::cuts [list $layer $x1 $y1 $x2 $y2]}
proc v1 {x y {wx 0.32} {wy 0.32}} {
    foreach layer {m1 m2} {rect $layer [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]}
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc v2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Stack vias between metals
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {v1 $x $y}
            2 {v2 $x $y}
            3 {
                v3 $x $y
                rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            }
        }
    }
}

# Route through corners on metal3 and metal4
proc route {points {width 0.4}} {
    set half [expr {$width / 2.0}]
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$y1 == $y2} {
            rect m3 [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
        } else {
            rect m4 [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
        }
        if {$i > 0} {v3 $x1 $y1}
    }
}

# Draw a substrate tap strip
proc tap {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.04}] [expr {$y - 0.15}] [expr {$x2 - 0.04}] [expr {$y + 0.15}]
    cut psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    cut mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# Place a kit cell, renamed amp_*
# A mirror key in args flips the cell left to right before it is placed.
proc place {name x y device args} {
    set mirror 0
    if {[dict exists $args mirror]} {
        set mirror [dict get $args mirror]
        dict unset args mirror
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    set def [instance list celldef $name]
    if {![string match amp_* $def]} {cellname rename $def amp_$name}
    select cell $name
    if {$mirror} {sideways}
    lassign [instance list abutment $name] x1 y1 x2 y2
    set dx [expr {round($x * 200 - ($x1 + $x2) / 2.0)}]
    set dy [expr {round($y * 200 - ($y1 + $y2) / 2.0)}]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx) / 200.0}]um}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy) / 200.0}]um}
    select clear
}

# Place a MOS by its diffusion centre
proc mos {name x y type width length fingers args} {
    set options [dict merge {guard 0 topc 1 botc 1} $args]
    set top_pad [expr {[dict get $options topc] ? 0.44 : 0.13}]
    set bottom_pad [expr {[dict get $options botc] ? 0.44 : 0.13}]
    set shift [expr {[dict get $options guard] ? 0 : ($top_pad - $bottom_pad) / 2.0}]
    place $name $x [expr {$y + $shift}] $type w $width l $length nf $fingers {*}$options
    set pitch [expr {$fingers == 1 ? $length + 0.29 : max($length + 0.29, 0.48)}]
    set strips {}
    set gates {}
    for {set i 0} {$i <= $fingers} {incr i} {lappend strips [expr {$x + ($i - $fingers / 2.0) * $pitch}]}
    for {set i 0} {$i < $fingers} {incr i} {lappend gates [expr {$x + ($i - ($fingers - 1) / 2.0) * $pitch}]}
    return [dict create type $type x $x y $y w $width l $length nf $fingers pitch $pitch strips $strips gates $gates \
        top [expr {$y + $width / 2.0}] bottom [expr {$y - $width / 2.0}]]
}

# Comb strips to a metal2 bar
# A fractional reach covers only that part of each strip, at the end nearest the bar.
proc comb {dev indices y {height 0.45} {extend {}} {reach full}} {
    set strips [dict get $dev strips]
    set top [dict get $dev top]
    set bottom [dict get $dev bottom]
    set low [expr {$bottom + 0.05}]
    set high [expr {$top - 0.05}]
    if {$reach ne "full"} {
        set span [expr {($top - $bottom) * $reach - 0.1}]
        if {$y < $bottom} {set high [expr {$bottom + $span}]} else {set low [expr {$top - $span}]}
    }
    set xs {}
    foreach i $indices {
        set x [lindex $strips $i]
        lappend xs $x
        rect m1 [expr {$x - 0.13}] [expr {$low - 0.03}] [expr {$x + 0.13}] [expr {$high + 0.03}]
        rect m2 [expr {$x - 0.13}] [expr {min($low - 0.03, $y)}] [expr {$x + 0.13}] [expr {max($high + 0.03, $y)}]
        cut via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs {*}$extend] - 0.13}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs {*}$extend] + 0.13}]
    hbar m2 $x1 $x2 $y $height
    return [list $x1 $x2]
}
proc evens {dev} {
    set list {}
    for {set i 0} {$i <= [dict get $dev nf]} {incr i 2} {lappend list $i}
    return $list
}
proc odds {dev} {
    set list {}
    for {set i 1} {$i <= [dict get $dev nf]} {incr i 2} {lappend list $i}
    return $list
}

# Join the gates at one side
# With contacts bar, the device was drawn without gate vias: the bar cuts its own on the contacts at its side and leaves the far ones on local interconnect.
proc gate_bar {dev side {x1 ""} {x2 ""} {depth 0.44} {contacts own}} {
    set gates [dict get $dev gates]
    set half [expr {[dict get $dev l] / 2.0}]
    set pad [expr {max($half, 0.165) - 0.02}]
    set left [expr {[lindex $gates 0] - $pad}]
    set right [expr {[lindex $gates end] + $pad}]
    if {$side eq "top"} {
        set edge [dict get $dev top]
        set sign 1
    } else {
        set edge [dict get $dev bottom]
        set sign -1
    }
    rect poly [expr {[lindex $gates 0] - $half}] [expr {$edge + $sign * 0.11}] [expr {[lindex $gates end] + $half}] [expr {$edge + $sign * 0.44}]
    if {$x1 ne ""} {set left [expr {min($left, $x1)}]}
    if {$x2 ne ""} {set right [expr {max($right, $x2)}]}
    rect m1 $left [expr {$edge + $sign * 0.16}] $right [expr {$edge + $sign * (0.16 + $depth)}]

    # Cut the near gate contacts, or widen the far ones
    set alternating [expr {[dict get $dev nf] > 1 && [dict get $dev l] < 0.19}]
    set other [expr {$side eq "top" ? [dict get $dev bottom] : [dict get $dev top]}]
    set i 0
    foreach x $gates {
        set on_top [expr {!$alternating || $i % 2 == 1}]
        set on_bottom [expr {!$alternating || $i % 2 == 0}]
        set near [expr {$side eq "top" ? $on_top : $on_bottom}]
        set far [expr {$side eq "top" ? $on_bottom : $on_top}]
        if {$contacts eq "bar"} {
            if {$near} {cut mcon [expr {$x - 0.085}] [expr {$edge + $sign * 0.235}] [expr {$x + 0.085}] [expr {$edge + $sign * 0.405}]}
        } elseif {$far} {
            rect m1 [expr {$x - 0.145}] [expr {$other - $sign * 0.16}] [expr {$x + 0.145}] [expr {$other - $sign * 0.45}]
        }
        incr i
    }
    return [expr {$edge + $sign * (0.16 + $depth / 2.0)}]
}

# Label a port
proc pin {name index layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name FreeSans 0 0 0 0 c $layer
    if {$index > 0} {port make $index}
}

# Read a size entry
proc size_of {name} {
    set entry [dict merge {type nfet_01v8 nf 1} $::size($name)]
    return [list [dict get $entry type] [dict get $entry w] [dict get $entry l] [dict get $entry nf]]
}

# Place a row-end dummy
# It shares the outer strip, and its only gate contact faces away from the neighbour's, because two would be too close on poly. The row contacts the shared strip, so the dummy leaves it uncontacted.
proc dummy {name dev end} {
    set strips [dict get $dev strips]
    set pitch [expr {[dict get $dev l] + 0.29}]
    set top_pad [expr {$end eq "left" || [dict get $dev nf] % 2 == 0 ? 0 : 1}]
    if {$end eq "left"} {
        set x [expr {[lindex $strips 0] - $pitch / 2.0}]
        set top_pad 1
    } else {
        set x [expr {[lindex $strips end] + $pitch / 2.0}]
        set top_pad [expr {[dict get $dev nf] % 2}]
    }
    set shared [expr {$end eq "left" ? "viasrc" : "viadrn"}]
    set d [mos $name $x [dict get $dev y] [dict get $dev type] [dict get $dev w] [dict get $dev l] 1 topc $top_pad botc [expr {!$top_pad}] $shared 0]
    set outer [lindex [dict get $d strips] [expr {$end eq "left" ? 0 : 1}]]
    if {$top_pad} {
        set edge [dict get $d top]
        set sign 1
    } else {
        set edge [dict get $d bottom]
        set sign -1
    }
    rect m1 [expr {min($outer, $x) - 0.145}] [expr {$edge + $sign * 0.16}] [expr {max($outer, $x) + 0.145}] [expr {$edge + $sign * 0.39}]
    rect m1 [expr {$outer - 0.115}] [expr {$edge - $sign * 0.02}] [expr {$outer + 0.115}] [expr {$edge + $sign * 0.39}]
    dict set d outer [expr {$end eq "left" ? 0 : 1}]
    return $d
}

# Place a MIM by the corner of its plates
# The bottom plate's metal4 column stands out on the given side.
set mim_column 1.46
proc mim {name x y width length {side right}} {
    place $name [expr {$x + ($width + 0.4) / 2.0}] [expr {$y + ($length + 0.4) / 2.0}] cap_mim_m3_1 \
        w $width l $length wmin $width lmin $length mirror [expr {$side eq "left"}]
    if {$side eq "left"} {
        set x1 [expr {$x - $::mim_column}]
        set x2 [expr {$x + $width + 0.4}]
        set column [expr {$x - $::mim_column + 0.26}]
    } else {
        set x1 $x
        set x2 [expr {$x + $width + 1.86}]
        set column [expr {$x + $width + 1.6}]
    }
    return [dict create x1 $x1 y1 $y x2 $x2 y2 [expr {$y + $length + 0.4}] column $column \
        top_x1 [expr {$x + 0.6}] top_x2 [expr {$x + $width - 0.2}] top_y1 [expr {$y + 0.6}] top_y2 [expr {$y + $length - 0.2}]]
}

# Lift one strip to metal2
proc strip_via {dev index} {
    set x [lindex [dict get $dev strips] $index]
    set top [dict get $dev top]
    set bottom [dict get $dev bottom]
    rect m1 [expr {$x - 0.13}] [expr {$bottom + 0.02}] [expr {$x + 0.13}] [expr {$top - 0.02}]
    rect m2 [expr {$x - 0.13}] [expr {$bottom + 0.02}] [expr {$x + 0.13}] [expr {$top - 0.02}]
    cut via1 [expr {$x - 0.13}] [expr {$bottom + 0.05}] [expr {$x + 0.13}] [expr {$top - 0.05}]
    return $x
}

# Build in build/layout, beside the generated cells
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete {*}[glob -nocomplain amp_*.mag foretune_amp.mag foretune_amp.gds]
    drc off
    load foretune_amp -silent
    puts "foretune_amp: drawing into [pwd]"

    # Contact the stage drains and cascode sources on the 30 % of each strip toward its bar
    # Neighbouring strips of two nets then face each other on metal1 over less of their length. The generator's first strip is a drain, and a minus sign anchors its contact at the top.
    # Keep the sources of M1 and M2 contacted over their whole length, since local interconnect along an uncontacted part would degenerate them.
    set stage_contacts {viasrc -30 viagate 0}
    set cascode_contacts {viadrn +30 viasrc -30 viagate 0}

    # Keep the stage gate bars as shallow as their contacts, since the source strips cross them
    # The stage gates get no metal on their far contacts, which would face the drain strips.
    set bar_depth 0.29

    # Keep unrelated metal3 this far from a MIM's bottom plate (capm.11 asks 1.34 um from the cap)
    set mim_keepout 1.45

    # Set the stage rows
    lassign [size_of M1] type w l fingers
    set finger [expr {double($w) / $fingers}]
    set h [expr {$finger / 2.0}]
    set row [expr {2 * $h + 1.6}]
    set y_source [expr {-$h - 1.3}]
    set y_mid [expr {$h + 0.8}]
    set y_drain [expr {$row + $h + 0.8}]
    set y_gate [expr {-$h - 0.38}]
    set y_cascode_gate [expr {$row - $h - 0.38}]

    # Place M1 around the replica
    puts "foretune_amp: drawing stage 1"
    set half [expr {$fingers / 2}]
    lassign [size_of Mr1] type_r w_r l_r fingers_r
    set replica [mos xMr1 0 0 $type_r [expr {double($w_r) / $fingers_r}] $l_r $fingers_r]
    set replica_half [expr {[dict get $replica nf] * [dict get $replica pitch] / 2.0 + 0.145}]
    set pitch [expr {max($l + 0.29, 0.48)}]
    set x_half [expr {$replica_half + 0.6 + ($half * $pitch + 0.29) / 2.0}]
    set m1a [mos xM1a -$x_half 0 $type $finger $l $half {*}$stage_contacts]
    set m1b [mos xM1b $x_half 0 $type $finger $l $half {*}$stage_contacts]
    set dummy1a [dummy xM1d0 $m1a left]
    set dummy1b [dummy xM1d1 $m1b right]

    # Place the stage-1 cascode
    lassign [size_of MC] type_c w_c l_c fingers_c
    set mca [mos xMCa -$x_half $row $type_c [expr {double($w_c) / $fingers_c}] $l_c [expr {$fingers_c / 2}] {*}$cascode_contacts]
    set mcb [mos xMCb $x_half $row $type_c [expr {double($w_c) / $fingers_c}] $l_c [expr {$fingers_c / 2}] {*}$cascode_contacts]

    # Comb stage-1 sources and drains
    foreach dev [list $m1a $m1b] {
        comb $dev [evens $dev] $y_source 0.45 {} 0.5
        comb $dev [odds $dev] $y_mid 0.45 {} 0.3
    }
    foreach dev [list $dummy1a $dummy1b] {comb $dev [dict get $dev outer] $y_source 0.45 {} 0.5}
    set s1_x1 [expr {[lindex [dict get $dummy1a strips] 0] - 0.13}]
    set s1_x2 [expr {[lindex [dict get $dummy1b strips] 1] + 0.13}]

    # Comb the cascode to dx and res
    foreach dev [list $mca $mcb] {
        comb $dev [evens $dev] $y_mid 0.45 {} 0.3
        comb $dev [odds $dev] $y_drain 0.45 {} 0.3
    }
    hbar m2 [expr {[lindex [dict get $mca strips] 0] - 0.13}] [expr {[lindex [dict get $mcb strips] end] + 0.13}] $y_mid 0.45
    set res_x1 [expr {[lindex [dict get $mca strips] 1] - 0.13}]
    set res_x2 [expr {[lindex [dict get $mcb strips] end-1] + 0.13}]

    # Feed g1 at the outer end of its gate bar
    # The bar runs on metal1 alone, since a metal3 line over it would sandwich the source strips and add their capacitance to g1.
    set x_ib [expr {$s1_x1 - 0.8}]
    set x_g1_drop [expr {$x_ib - 0.7}]
    set drains_a [lmap i [odds $m1a] {lindex [dict get $m1a strips] $i}]
    set drains_b [lmap i [odds $m1b] {lindex [dict get $m1b strips] $i}]
    gate_bar $m1a bottom [expr {$x_g1_drop - 0.16}] [expr {[lindex $drains_a end] + 0.16}] $bar_depth bar
    gate_bar $m1b bottom [expr {[lindex $drains_b 0] - 0.16}] [expr {[lindex $drains_b end] + 0.16}] $bar_depth bar
    stack $x_g1_drop $y_gate 1 4

    # Bridge the replica on metal3
    stack [lindex $drains_a end] $y_gate 1 3
    stack [lindex $drains_b 0] $y_gate 1 3
    hbar m3 [lindex $drains_a end] [lindex $drains_b 0] $y_gate 0.4

    # Tie the replica and lift nb and sr
    set x_sr [strip_via $replica 0]
    set x_nb [strip_via $replica 1]
    rect m1 [expr {$x_nb - 0.115}] [expr {[dict get $replica top] - 0.02}] [expr {$x_nb + 0.115}] [expr {[dict get $replica top] + 0.39}]
    rect m1 0 [expr {[dict get $replica top] + 0.16}] [expr {$x_nb + 0.115}] [expr {[dict get $replica top] + 0.39}]
    rect m1 -0.145 [expr {[dict get $replica bottom] - 0.16}] 0.145 [expr {[dict get $replica bottom] - 0.45}]
    set x_sr_line [expr {-0.45}]
    set x_nb_line 0.45
    v2 $x_sr_line 0
    v2 $x_nb_line 0
    rect m2 $x_sr_line -0.185 $x_sr 0.185
    rect m2 $x_nb 0.185 $x_nb_line -0.185

    # Join the cascode gates
    gate_bar $mca bottom [expr {$x_ib - 0.16}] [lindex [dict get $mcb gates] 0] $bar_depth bar
    gate_bar $mcb bottom "" "" $bar_depth bar
    stack $x_ib $y_cascode_gate 1 4

    # Place stage 2
    puts "foretune_amp: drawing stage 2"
    lassign [size_of M2] type_2 w_2 l_2 fingers_2
    lassign [size_of MC2] type_c2 w_c2 l_c2 fingers_c2
    set width_2 [expr {$fingers_2 * max($l_2 + 0.29, 0.48) + 0.29}]
    set cc2 [dict merge {w 10 l 10} $size(Cc2)]
    set x_res [expr {$res_x2 + 1.2}]

    # Leave a column for Cq and Mq
    set cq [dict merge {w 4.6 l 4.6} $size(Cq)]
    lassign [size_of Mq] type_q w_q l_q fingers_q
    set x_cq [expr {$x_res + 1.5 + $mim_column}]
    set x_cq2 [expr {$x_cq + [dict get $cq w] + 0.4}]
    set pitch_q [expr {$fingers_q == 1 ? $l_q + 0.29 : max($l_q + 0.29, 0.48)}]
    set half_q [expr {($fingers_q * $pitch_q + 0.29) / 2.0}]
    set x_gq [expr {$x_cq2 + $mim_keepout + 0.05}]
    set x_mq [expr {$x_gq + 0.4 + $half_q}]
    set cc2_x [expr {$x_mq + $half_q + 1.6 + $mim_column}]
    set cc2_y [expr {$y_gate - 2.2}]
    set x2 [expr {$cc2_x + [dict get $cc2 w] + 1.86 + 0.5 + $width_2 / 2.0 + 0.73}]
    set x_g2_drop [expr {$cc2_x + [dict get $cc2 w] + 0.4 + $mim_keepout}]
    set m2 [mos xM2 $x2 0 $type_2 [expr {double($w_2) / $fingers_2}] $l_2 $fingers_2 {*}$stage_contacts]
    set dummy2a [dummy xM2d0 $m2 left]
    set dummy2b [dummy xM2d1 $m2 right]
    set mc2 [mos xMC2 $x2 $row $type_c2 [expr {double($w_c2) / $fingers_c2}] $l_c2 $fingers_c2 {*}$cascode_contacts]
    comb $m2 [evens $m2] $y_source 0.45 {} 0.5
    comb $m2 [odds $m2] $y_mid 0.45 {} 0.3
    foreach dev [list $dummy2a $dummy2b] {comb $dev [dict get $dev outer] $y_source 0.45 {} 0.5}
    comb $mc2 [evens $mc2] $y_mid 0.45 {} 0.3
    comb $mc2 [odds $mc2] $y_drain 0.45 {} 0.3
    set s2_x1 [expr {[lindex [dict get $dummy2a strips] 0] - 0.13}]
    set s2_x2 [expr {[lindex [dict get $dummy2b strips] 1] + 0.13}]

    # Feed g2 at the outer end of its gate bar and take ib out
    set drains [lmap i [odds $m2] {lindex [dict get $m2 strips] $i}]
    gate_bar $m2 bottom [expr {$x_g2_drop - 0.16}] [expr {[lindex $drains end] + 0.16}] $bar_depth bar
    stack $x_g2_drop $y_gate 1 4
    set x_ib2 [expr {$s2_x2 + 0.8}]
    gate_bar $mc2 bottom "" [expr {$x_ib2 + 0.16}] $bar_depth bar
    stack $x_ib2 $y_cascode_gate 1 4

    # Place the coupling capacitors
    # Put the gates on the top plates and turn the bottom plates' columns away from the stages, since the bottom plate carries the substrate capacitance.
    puts "foretune_amp: drawing the coupling capacitors"
    set cc [dict merge {w 8.5 l 8.5} $size(Cc)]
    set plate_cc [mim xCc [expr {$x_g1_drop - $mim_keepout - 0.4 - [dict get $cc w]}] [expr {$y_gate - 2.2}] [dict get $cc w] [dict get $cc l] left]
    set plate_cc2 [mim xCc2 $cc2_x $cc2_y [dict get $cc2 w] [dict get $cc2 l] left]

    # Run g1 and g2 from the top plates to their drops
    foreach plate [list $plate_cc $plate_cc2] x_drop [list $x_g1_drop $x_g2_drop] {
        hbar m4 [expr {[dict get $plate top_x2] - 0.5}] $x_drop $y_gate 0.4
    }

    # Carry res to Cc2
    hbar m2 $res_x1 [expr {$x_res + 0.185}] $y_drain 0.45
    stack $x_res $y_drain 2 4
    hbar m4 [expr {$x_res - 0.2}] [expr {[dict get $plate_cc2 column] + 0.2}] $y_drain 0.4

    # Place the source bypasses
    puts "foretune_amp: drawing the source bypasses"
    set y_bypass [expr {$y_source - 1.8}]
    set y_tap [expr {$y_source - 0.7}]
    foreach name {Cs1 Cs2} x [list 0 $x2] {
        lassign [size_of $name] type_b w_b l_b fingers_b
        set finger_b [expr {double($w_b) / $fingers_b}]
        set bypass($name) [mos x$name $x [expr {$y_bypass - 0.9 - $finger_b / 2.0}] $type_b $finger_b $l_b $fingers_b]
        set all {}
        for {set i 0} {$i <= $fingers_b} {incr i} {lappend all $i}
        comb $bypass($name) $all $y_bypass
        set y_rail [gate_bar $bypass($name) bottom]
    }
    foreach dev [list $m1a $m1b $m2] {comb $dev [evens $dev] $y_bypass 0.45 {} 0.5}
    foreach dev [list $dummy1a $dummy1b $dummy2a $dummy2b] {comb $dev [dict get $dev outer] $y_bypass 0.45 {} 0.5}
    hbar m2 $s1_x1 $s1_x2 $y_source 0.45
    hbar m2 $s2_x1 $s2_x2 $y_source 0.45

    # Place Cq under the res strap
    # Its bottom plate takes res from the strap through its column, and gq leaves the top plate toward Mq.
    puts "foretune_amp: drawing the amplitude regulator"
    set plate_cq [mim xCq $x_cq [expr {$y_drain - 0.6 - [dict get $cq l] - 0.4}] [dict get $cq w] [dict get $cq l] left]
    vbar m4 [dict get $plate_cq column] [expr {[dict get $plate_cq top_y2] - 0.5}] $y_drain 0.4

    # Place Mq beside Cq
    set finger_q [expr {double($w_q) / $fingers_q}]
    set mq [mos xMq $x_mq [expr {[dict get $plate_cq y1] + 0.7 + $finger_q / 2.0}] $type_q $finger_q $l_q $fingers_q]
    set mq_strips [dict get $mq strips]
    set y_mq_gate [gate_bar $mq bottom [expr {$x_gq - 0.16}]]
    stack $x_gq $y_mq_gate 1 4
    set y_gq_exit [expr {[dict get $plate_cq top_y1] + 1.0}]
    vbar m4 $x_gq $y_mq_gate [expr {$y_gq_exit + 0.2}] 0.4
    hbar m4 [expr {[dict get $plate_cq top_x2] - 0.5}] [expr {$x_gq + 0.2}] $y_gq_exit 0.4
    comb $mq [evens $mq] $y_source
    hbar m2 $s1_x2 [expr {[lindex $mq_strips 0] + 0.13}] $y_source 0.45
    set x_vp [lindex $mq_strips 1]
    set y_vp_start [expr {$y_mq_gate - 0.1}]
    comb $mq [odds $mq] $y_vp_start 0.37

    # Lift gq and s1 under the strap
    # Take s1 from the source strip farthest from the gq riser, to keep its coupling off gq.
    set y_column [expr {$y_drain + 1.6}]
    set x_gq_line $x_gq
    set x_s1_line [lindex $mq_strips [expr {[dict get $mq nf] / 2 * 2}]]
    vbar m3 $x_gq_line $y_mq_gate $y_column 0.32
    rect m2 [expr {$x_s1_line - 0.13}] [expr {[dict get $mq top] - 0.1}] [expr {$x_s1_line + 0.13}] [expr {[dict get $mq top] + 0.6}]
    v2 $x_s1_line [expr {[dict get $mq top] + 0.45}]
    vbar m3 $x_s1_line [expr {[dict get $mq top] + 0.45}] $y_column 0.3
    # Make the s1 pad square, because a tall Mq leaves almost no metal3 riser to meet the area rule.
    foreach x [list $x_gq_line $x_s1_line] half {0.16 0.25} {
        rect m3 [expr {$x - $half}] [expr {$y_column - 0.25}] [expr {$x + $half}] [expr {$y_column + 0.25}]
        rect m4 [expr {$x - 0.2}] [expr {$y_column - 0.2}] [expr {$x + 0.2}] [expr {$y_column + 0.2}]
        cut via3 [expr {$x - 0.16}] [expr {$y_column - 0.16}] [expr {$x + 0.16}] [expr {$y_column + 0.16}]
    }

    # Place Px and Pq in one well
    lassign [size_of Px] type_x w_x l_x fingers_x
    lassign [size_of Pq] type_pq w_pq l_pq fingers_pq
    set finger_x [expr {double($w_x) / $fingers_x}]
    set finger_pq [expr {double($w_pq) / $fingers_pq}]
    set half_x [expr {($fingers_x * ($fingers_x == 1 ? $l_x + 0.29 : max($l_x + 0.29, 0.48)) + 0.29) / 2.0}]
    set half_pq [expr {($fingers_pq * ($fingers_pq == 1 ? $l_pq + 0.29 : max($l_pq + 0.29, 0.48)) + 0.29) / 2.0}]
    set x_vp_drop [expr {$x_ib2 + 0.8}]
    set x_px [expr {$x_vp_drop + 1.3 + $half_x}]
    set x_pq [expr {$x_px + $half_x + 1.6 + $half_pq}]
    set y_pfet [expr {$y_gate + 1.4}]
    set px [mos xPx $x_px [expr {$y_pfet + $finger_x / 2.0}] $type_x $finger_x $l_x $fingers_x guard 1]
    set pq [mos xPq $x_pq [expr {$y_pfet + $finger_pq / 2.0}] $type_pq $finger_pq $l_pq $fingers_pq guard 1]
    set y_vdd_reg [expr {max([dict get $px top], [dict get $pq top]) + 1.3}]
    rect nwell [expr {$x_px - $half_x - 0.69}] [expr {$y_pfet - 1.1}] [expr {$x_pq + $half_pq + 0.69}] [expr {$y_vdd_reg - 0.2}]

    # Join vp and run Px to s2
    set pq_drain [lindex [dict get $pq strips] 1]
    set y_vp_gate [gate_bar $px bottom [expr {$x_vp_drop - 0.16}] [expr {$pq_drain + 0.115}]]
    gate_bar $pq bottom
    rect m1 [expr {$pq_drain - 0.115}] [expr {$y_pfet - 0.2}] [expr {$pq_drain + 0.115}] [expr {$y_pfet + 0.02}]
    comb $px [odds $px] $y_bypass
    hbar m2 $s2_x1 [expr {[lindex [dict get $px strips] end-1] + 0.13}] $y_bypass 0.45
    set vdd_reg [comb $px [evens $px] $y_vdd_reg]
    comb $pq 0 $y_vdd_reg
    hbar m2 [lindex $vdd_reg 0] [expr {[lindex [dict get $pq strips] 0] + 0.13}] $y_vdd_reg 0.45

    # Tie the well rings
    # Keep each contact at least 0.6 um above the row, to hold the ring metal of a short Pq clear of the vp gate bar.
    foreach dev [list $px $pq] {
        set ring [expr {[lindex [dict get $dev strips] 0] - 0.145 - 0.425}]
        set y_ring [expr {max([dict get $dev y], $y_pfet + 0.6)}]
        cut mcon [expr {$ring - 0.085}] [expr {$y_ring - 0.5}] [expr {$ring + 0.085}] [expr {$y_ring + 0.5}]
        rect m1 [expr {$ring - 0.115}] [expr {$y_ring - 0.56}] [expr {$ring + 0.115}] $y_vdd_reg
        v1 $ring $y_vdd_reg 0.26 0.32
    }

    # Carry vp to the pfets
    set y_vp_line [expr {$y_bypass - 0.9}]
    stack $x_vp $y_vp_start 2 4
    route [list $x_vp $y_vp_start $x_vp $y_vp_line $x_vp_drop $y_vp_line $x_vp_drop $y_vp_gate]
    stack $x_vp_drop $y_vp_gate 1 4
    set x_right [expr {$x_pq + $half_pq + 1.2}]

    # Place the kick capacitor
    puts "foretune_amp: drawing the ready inverter and the kick driver"
    set ck [dict merge {w 2.2 l 2.2} $size(Ck)]
    set x_left [dict get $plate_cc x1]
    set x_ck [expr {[dict get $plate_cc x2] - [dict get $ck w] - 1.86}]
    set plate_ck [mim xCk $x_ck [expr {[dict get $plate_cc y1] - 1.3 - [dict get $ck l] - 0.4}] [dict get $ck w] [dict get $ck l]]

    # Join the top plates
    set x_kick_plate [expr {([dict get $plate_ck top_x1] + [dict get $plate_ck top_x2]) / 2.0}]
    vbar m4 $x_kick_plate [expr {[dict get $plate_ck top_y2] - 0.3}] [expr {[dict get $plate_cc top_y1] + 0.5}] 0.4

    # Place the inverter and kick driver
    set x [expr {$x_left + 1.6}]
    set well [expr {max([dict get $size(inv_p) w], [dict get $size(kick_p) w]) / 2.0 + 1.095}]
    set y_p [expr {$y_rail + 3.2}]
    set y_n [expr {$y_p + $well + 0.9 + max([dict get $size(inv_n) w], [dict get $size(kick_n) w]) / 2.0}]
    foreach stage {inv kick} {
        lassign [size_of ${stage}_n] type_n w_n l_n fingers_n
        lassign [size_of ${stage}_p] type_p w_p l_p fingers_p
        set n [mos x${stage}_n $x $y_n $type_n $w_n $l_n 1]
        set p [mos x${stage}_p $x $y_p $type_p $w_p $l_p 1 guard 1]

        # Join gates and drains
        rect m1 [expr {$x - 0.145}] [expr {[dict get $p top] + 0.16}] [expr {$x + 0.145}] [expr {[dict get $n bottom] - 0.16}]
        rect m1 [expr {$x - 0.145}] [expr {[dict get $n top] + 0.16}] [expr {$x + 0.145}] [expr {[dict get $n top] + 0.45}]
        rect m1 [expr {$x - 0.145}] [expr {[dict get $p bottom] - 0.16}] [expr {$x + 0.145}] [expr {[dict get $p bottom] - 0.45}]
        set x_out [strip_via $n 1]
        strip_via $p 1
        rect m2 [expr {$x_out - 0.13}] [dict get $p y] [expr {$x_out + 0.13}] [dict get $n y]

        # Tie the sources
        set x_source [strip_via $n 0]
        rect m2 [expr {$x_source - 0.13}] [dict get $n y] [expr {$x_source + 0.13}] [expr {$y_n + 2.0}]
        v1 $x_source [expr {$y_n + 2.0}]
        strip_via $p 0
        rect m2 [expr {$x_source - 0.13}] $y_rail [expr {$x_source + 0.13}] [dict get $p y]
        v1 $x_source $y_rail

        # Tie the well ring
        set ring [expr {$x - 0.79}]
        cut mcon [expr {$ring - 0.085}] [expr {$y_p - 0.5}] [expr {$ring + 0.085}] [expr {$y_p + 0.5}]
        rect m1 [expr {$ring - 0.115}] $y_rail [expr {$ring + 0.115}] [expr {$y_p + 0.56}]
        set logic($stage) [list $x $x_out [dict get $n bottom] [dict get $p top]]
        set x [expr {$x + 2.6}]
    }
    set x_logic_right [expr {$x - 1.0}]
    tap [expr {$x_left + 0.6}] $x_logic_right [expr {$y_n + 2.0}]
    vbar m1 [expr {$x_logic_right - 0.3}] [expr {$y_n + 2.0}] $y_tap 0.3

    # Merge the pfet wells
    rect nwell [expr {$x_left + 1.6 - 1.055}] [expr {$y_p - $well}] [expr {$x - 2.6 + 1.055}] [expr {$y_p + $well}]

    # Wire readyb and kick
    lassign $logic(inv) x_inv x_readyb - inv_top
    lassign $logic(kick) x_kick x_kick_out n_bottom kick_top
    set y_logic [expr {max($inv_top, $kick_top) + 0.36}]
    rect m1 [expr {$x_kick - 0.51}] [expr {$y_logic - 0.16}] $x_kick [expr {$y_logic + 0.16}]
    v1 [expr {$x_kick - 0.35}] $y_logic
    hbar m2 [expr {$x_readyb - 0.13}] [expr {$x_kick - 0.35}] $y_logic 0.32
    set y_kick [expr {min($n_bottom - 0.36, [dict get $plate_ck y1] - 1.4)}]
    stack $x_kick_out $y_kick 2 3
    route [list $x_kick_out $y_kick [dict get $plate_ck column] $y_kick [dict get $plate_ck column] [expr {[dict get $plate_ck y1] + 0.5}]]

    # Label ready
    pin ready 3 metal1 $x_inv [expr {$y_logic + 0.6}]

    # Draw the rail and the tap
    hbar m1 [expr {$x_left - 1.0}] $x_right $y_rail 0.44
    tap [expr {$x_left - 1.0}] $x_right $y_tap

    # Place the trim device
    puts "foretune_amp: drawing the res hold, the pre-charge switch and the resistors"
    set y_band [expr {$y_drain + 1.05}]
    lassign [size_of Mtrim] type_t w_t l_t fingers_t
    set finger_t [expr {double($w_t) / $fingers_t}]
    set trim [mos xMtrim -$x_half [expr {$y_band + $finger_t / 2.0}] $type_t $finger_t $l_t $fingers_t]
    comb $trim [odds $trim] $y_drain
    set y_vss_band [expr {[dict get $trim top] + 1.0}]
    set x_gt [expr {[lindex [dict get $trim strips] 0] - 0.58}]
    set y_trim_gate [gate_bar $trim bottom [expr {$x_gt - 0.16}]]
    stack $x_gt $y_trim_gate 1 4

    # Place the pre-charge switch in its own guard ring
    lassign [size_of pre] type_p w_p l_p fingers_p
    set finger_p [expr {double($w_p) / $fingers_p}]
    set pre [mos xpre $x_half [expr {$y_band + $finger_p / 2.0}] $type_p $finger_p $l_p $fingers_p guard 1]
    comb $pre [evens $pre] $y_drain
    set x_pre_ring [expr {[lindex [dict get $pre strips] 0] - 0.145 - 0.425}]
    set x_pre_gate [expr {[lindex [dict get $pre strips] end] + 1.5}]
    set y_pre_gate [gate_bar $pre top "" [expr {$x_pre_gate + 0.16}]]
    stack $x_pre_gate $y_pre_gate 1 4

    # Set the tracks
    set y_nb [expr {$y_vss_band + 0.8}]
    set y_ib [expr {$y_nb + 0.8}]
    set y_ready [expr {$y_ib + 0.8}]
    set y_upper [expr {$y_ready + 1.2}]

    # Draw Rt from res to gt
    set rt [dict get $size(Rt)]
    set count [dict get $segments Rt]
    set seg_l [expr {[dict get $rt l] / double($count)}]
    set rt_x0 [expr {$x_gt - 0.9}]
    set rt_pitch 0.83
    place xRt [expr {$rt_x0 - ($count - 1) * $rt_pitch / 2.0}] [expr {$y_band + 0.6 + ($seg_l + 4.16) / 2.0}] \
        res_high_po_0p35 w [dict get $rt w] l $seg_l nx $count guard 0
    set rt_bottom [expr {$y_band + 0.6}]
    set rt_top [expr {$rt_bottom + $seg_l + 4.16}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [expr {$rt_x0 - $k * $rt_pitch}]
        set xb [expr {$xa - $rt_pitch}]
        set y [expr {$k % 2 ? $rt_bottom + 1.0 : $rt_top - 1.0}]
        rect m1 [expr {$xb - 0.14}] [expr {$y - 0.7}] [expr {$xa + 0.14}] [expr {$y + 0.7}]
    }
    set y_rt_end [expr {$rt_bottom + 0.6}]
    v1 $rt_x0 $y_rt_end 0.28 0.32
    vbar m2 $rt_x0 $y_drain $y_rt_end 0.28
    hbar m2 [expr {$rt_x0 - 0.14}] $res_x1 $y_drain 0.45
    set x_rt_gt [expr {$rt_x0 - ($count - 1) * $rt_pitch}]
    stack $x_rt_gt $y_rt_end 1 3
    route [list $x_gt $y_trim_gate $x_gt $y_rt_end $x_rt_gt $y_rt_end]

    # Draw Rc from g1 to nb
    # Move its body down as it grows, because its nb contact would otherwise land on the metal2 of the vss band.
    set rc [dict get $size(Rc)]
    set x_rc [expr {[dict get $plate_cc x1] + 4.0}]
    set rc_len [expr {[dict get $rc l] + 4.16}]
    set rc_bottom [expr {min($rt_bottom, $y_vss_band - $rc_len)}]
    place xRc $x_rc [expr {$rc_bottom + $rc_len / 2.0}] res_high_po_1p41 w [dict get $rc w] l [dict get $rc l] guard 0
    stack $x_rc [expr {$rc_bottom + 0.6}] 1 4
    vbar m4 $x_rc [expr {[dict get $plate_cc top_y2] - 0.5}] [expr {$rc_bottom + 0.6}] 0.4
    stack $x_rc [expr {$rc_bottom + $rc_len - 0.6}] 1 3
    vbar m3 $x_rc [expr {$rc_bottom + $rc_len - 0.6}] $y_nb 0.4

    # Draw Rg2 from g2 to nb
    set rg [dict get $size(Rg2)]
    set count [dict get $segments Rg2]
    set seg_g [expr {[dict get $rg l] / double($count)}]
    set rg_x0 [expr {[dict get $plate_cc2 top_x1] + 0.4}]
    set rg_bottom [expr {[dict get $plate_cc2 y2] + 1.5}]
    set rg_top [expr {$rg_bottom + $seg_g + 4.16}]
    place xRg2 [expr {$rg_x0 + ($count - 1) * $rt_pitch / 2.0}] [expr {($rg_bottom + $rg_top) / 2.0}] \
        res_high_po_0p35 w [dict get $rg w] l $seg_g nx $count guard 0
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [expr {$rg_x0 + $k * $rt_pitch}]
        set xb [expr {$xa + $rt_pitch}]
        set y [expr {$k % 2 ? $rg_bottom + 1.0 : $rg_top - 1.0}]
        rect m1 [expr {$xa - 0.14}] [expr {$y - 0.7}] [expr {$xb + 0.14}] [expr {$y + 0.7}]
    }
    set x_rg_nb [expr {$rg_x0 + ($count - 1) * $rt_pitch}]
    stack $rg_x0 [expr {$rg_bottom + 0.5}] 1 4
    vbar m4 $rg_x0 [expr {[dict get $plate_cc2 top_y2] - 0.5}] [expr {$rg_bottom + 0.5}] 0.4
    stack $x_rg_nb [expr {$rg_bottom + 0.5}] 1 4
    vbar m4 $x_rg_nb [expr {$rg_bottom + 0.5}] $y_nb 0.4
    v3 $x_rg_nb $y_nb

    # Draw Rx from nb to ib
    set rx [dict get $size(Rx)]
    set count [dict get $segments Rx]
    set seg_x [expr {[dict get $rx l] / double($count)}]
    set rx_pitch [expr {[dict get $rx w] + 0.48}]
    set rx_x0 [expr {$x_pre_gate + 1.6}]
    set rx_bottom [expr {$y_nb - 0.6}]
    set rx_top [expr {$rx_bottom + $seg_x + 4.16}]
    place xRx [expr {$rx_x0 + ($count - 1) * $rx_pitch / 2.0}] [expr {($rx_bottom + $rx_top) / 2.0}] \
        res_high_po_1p41 w [dict get $rx w] l $seg_x nx $count wmin [dict get $rx w] wmax [dict get $rx w] guard 0
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [expr {$rx_x0 + $k * $rx_pitch}]
        set y [expr {$k % 2 ? $rx_bottom + 1.0 : $rx_top - 1.0}]
        rect m1 [expr {$xa - 0.3}] [expr {$y - 0.7}] [expr {$xa + $rx_pitch + 0.3}] [expr {$y + 0.7}]
    }
    stack $rx_x0 $y_nb 1 3
    stack [expr {$rx_x0 + ($count - 1) * $rx_pitch}] $y_ib 1 3

    # Draw Rb from sr to vss
    set rb [dict get $size(Rb)]
    set count [dict get $segments Rb]
    set seg_b [expr {[dict get $rb l] / double($count)}]
    set rb_pitch [expr {[dict get $rb w] + 0.48}]
    set rb_bottom [expr {$y_upper - 0.6}]
    set rb_top [expr {$rb_bottom + $seg_b + 4.16}]
    place xRb [expr {$x_sr_line + ($count - 1) * $rb_pitch / 2.0}] [expr {($rb_bottom + $rb_top) / 2.0}] \
        res_high_po_1p41 w [dict get $rb w] l $seg_b nx $count wmin [dict get $rb w] wmax [dict get $rb w] guard 0
    for {set k 0} {$k < $count - 1} {incr k} {
        set xa [expr {$x_sr_line + $k * $rb_pitch}]
        set y [expr {$k % 2 ? $rb_bottom + 1.0 : $rb_top - 1.0}]
        rect m1 [expr {$xa - 0.3}] [expr {$y - 0.7}] [expr {$xa + $rb_pitch + 0.3}] [expr {$y + 0.7}]
    }
    set x_rb_vss [expr {$x_sr_line + ($count - 1) * $rb_pitch}]
    stack $x_sr_line $y_upper 1 4
    stack $x_rb_vss [expr {$y_upper + 1.0}] 1 3

    # Draw Rq and Rq1
    set x [expr {$x_rg_nb + 1.4}]
    foreach name {Rq Rq1} {
        set entry [dict get $size($name)]
        set count [dict get $segments $name]
        set seg [expr {[dict get $entry l] / double($count)}]
        set top [expr {$rb_bottom + $seg + 4.16}]
        place x$name [expr {$x + ($count - 1) * $rt_pitch / 2.0}] [expr {($rb_bottom + $top) / 2.0}] \
            res_high_po_0p35 w [dict get $entry w] l $seg nx $count guard 0
        for {set k 0} {$k < $count - 1} {incr k} {
            set xa [expr {$x + $k * $rt_pitch}]
            set y [expr {$k % 2 ? $rb_bottom + 1.0 : $top - 1.0}]
            rect m1 [expr {$xa - 0.14}] [expr {$y - 0.7}] [expr {$xa + $rt_pitch + 0.14}] [expr {$y + 0.7}]
        }
        set feet($name) [list $x [expr {$x + ($count - 1) * $rt_pitch}]]
        set tops($name) $top
        set x [expr {$x + ($count - 1) * $rt_pitch + 1.4}]
    }
    set y_gq [expr {$rb_bottom + 0.5}]
    set y_gtap [expr {$rb_bottom + 1.5}]
    set y_s1_feet [expr {$rb_bottom + 2.6}]
    lassign $feet(Rq) x_rq_gq x_rq_gtap
    lassign $feet(Rq1) x_rq1_nb x_rq1_gtap

    # Place the Mqr diode
    lassign [size_of Mqr] type_r w_r l_r fingers_r
    set finger_r [expr {double($w_r) / $fingers_r}]
    set half_r [expr {($fingers_r * ($fingers_r == 1 ? $l_r + 0.29 : max($l_r + 0.29, 0.48)) + 0.29) / 2.0}]
    set mqr [mos xMqr [expr {$x + 0.2 + $half_r}] [expr {$rb_bottom + 4.7 + $finger_r / 2.0}] $type_r $finger_r $l_r $fingers_r]
    set mqr_strips [dict get $mqr strips]
    comb $mqr [evens $mqr] $y_s1_feet 0.3
    set x_mqr_s1 [lindex $mqr_strips 0]
    stack $x_mqr_s1 $y_s1_feet 2 3
    set y_mqr_drain [expr {[dict get $mqr top] + 1.0}]
    set x_gtap [expr {[lindex $mqr_strips end] + 0.6}]
    set drain_span [comb $mqr [odds $mqr] $y_mqr_drain 0.45 [list $x_gtap]]
    set y_mqr_gate [gate_bar $mqr top "" [expr {$x_gtap + 0.16}]]
    v1 $x_gtap $y_mqr_gate
    vbar m2 $x_gtap $y_gtap $y_mqr_drain 0.3
    set tops(Mqr) [expr {$y_mqr_drain + 0.3}]

    # Tap the substrate under Mqr
    set y_tap_q [expr {$rb_bottom + 3.6}]
    set x_tap_q [expr {$x_mqr_s1 - 0.6}]
    tap [expr {$x_tap_q - 0.3}] [expr {$x_gtap - 0.35}] $y_tap_q
    stack $x_tap_q $y_tap_q 1 4

    # Join gtap, gq, nb and s1
    foreach x [list $x_rq_gtap $x_rq1_gtap] {v1 $x $y_gtap 0.28 0.32}
    hbar m2 [expr {$x_rq_gtap - 0.16}] [expr {$x_gtap + 0.15}] $y_gtap 0.3
    stack $x_rq_gq $y_gq 1 3
    route [list $x_gq_line $y_column $x_gq_line $y_gq $x_rq_gq $y_gq]
    stack $x_rq1_nb $y_gq 1 4
    vbar m4 $x_rq1_nb $y_nb $y_gq 0.4
    v3 $x_rq1_nb $y_nb
    set x_nb_end $x_rq1_nb
    route [list $x_s1_line $y_column $x_s1_line $y_s1_feet $x_mqr_s1 $y_s1_feet]

    # Carry sr to Rb
    vbar m3 $x_sr_line -0.2 [expr {$y_vss_band - 0.2}] 0.3
    v3 $x_sr_line [expr {$y_vss_band - 0.2}]
    vbar m4 $x_sr_line [expr {$y_vss_band - 0.2}] $y_upper 0.4

    # Join nb on its track
    vbar m3 $x_nb_line -0.2 $y_nb 0.3
    set x_pre_nb [lindex [dict get $pre strips] 1]
    comb $pre 1 [expr {[dict get $pre top] + 0.5}] 0.3
    vbar m2 $x_pre_nb [dict get $pre top] $y_nb 0.26
    stack $x_pre_nb $y_nb 2 3
    hbar m3 [expr {$x_rc - 0.2}] [expr {$x_nb_end + 0.2}] $y_nb 0.4

    # Join ib on its track
    vbar m4 $x_ib $y_cascode_gate $y_ib 0.4
    v3 $x_ib $y_ib
    hbar m3 [expr {$x_ib - 0.2}] [expr {$x_ib2 + 0.2}] $y_ib 0.4
    v3 $x_ib2 $y_ib

    # Draw R2 from fb_out to vdd
    set r2 [dict get $size(R2)]
    set r2_len [expr {[dict get $r2 l] + 4.16}]
    set r2_bottom [expr {$y_drain + 0.55}]
    place xR2 $x2 [expr {$r2_bottom + $r2_len / 2.0}] res_high_po_1p41 w [dict get $r2 w] l [dict get $r2 l] guard 0
    v1 $x2 [expr {$r2_bottom + 0.5}] 0.4 0.32
    vbar m2 $x2 $y_drain [expr {$r2_bottom + 0.5}] 0.4
    set y_r2_head [expr {$r2_bottom + $r2_len - 0.6}]
    stack $x2 $y_r2_head 1 3

    # Place the gate bypasses
    puts "foretune_amp: drawing the gate bypasses"
    lassign [size_of Cb] type_cb w_cb l_cb fingers_cb
    lassign [size_of Ccn] type_cn w_cn l_cn fingers_cn
    set y_caps [expr {max($rt_top, $rb_top, $rx_top, $rg_top, $tops(Rq), $tops(Rq1), $tops(Mqr)) + 1.2}]
    set x_cb1 [expr {$x_left + 0.3}]
    set x_nb_drop [expr {$x_sr_line - 2.0}]
    set cap_taps {}
    for {set r 0} {$r < 2} {incr r} {
        set fingers [expr {$fingers_cb / 2 + ($r == 0 ? $fingers_cb % 2 : 0)}]
        set finger_cb [expr {double($w_cb) / $fingers_cb}]
        set width_cb [expr {$fingers * ($l_cb + 0.29) + 0.29}]
        set cb [mos xCb$r [expr {$x_cb1 + $width_cb / 2.0}] [expr {$y_caps + $finger_cb / 2.0}] $type_cb $finger_cb $l_cb $fingers]
        set fingers [expr {$fingers_cn / 2 + ($r == 0 ? $fingers_cn % 2 : 0)}]
        set finger_cn [expr {double($w_cn) / $fingers_cn}]
        set width_cn [expr {$fingers * ($l_cn + 0.29) + 0.29}]
        set x_cn [expr {max($x_cb1 + $width_cb + 1.0 + $width_cn / 2.0, $x_ib2 + 1.0 + $width_cn / 2.0)}]
        set cn [mos xCcn$r $x_cn [expr {$y_caps + $finger_cn / 2.0}] $type_cn $finger_cn $l_cn $fingers]
        set y_top_tap [expr {$y_caps + max($finger_cb, $finger_cn) + 1.0}]
        foreach dev [list $cb $cn] {
            set all {}
            for {set i 0} {$i <= [dict get $dev nf]} {incr i} {lappend all $i}
            comb $dev $all $y_top_tap 0.3
        }
        set x_caps_right [expr {$x_cn + $width_cn / 2.0}]
        tap [expr {$x_left - 2.0}] $x_caps_right $y_top_tap
        hbar m2 $x_cb1 $x_caps_right $y_top_tap 0.3
        cut via1 [expr {$x_cb1 + 0.1}] [expr {$y_top_tap - 0.13}] [expr {$x_caps_right - 0.1}] [expr {$y_top_tap + 0.13}]
        # Run the Cb gate bar out to the nb drop, because a short Cb row ends before the drop.
        set y_cb_gate [gate_bar $cb bottom [expr {$x_nb_drop - 0.16}] [expr {$x_nb_drop + 0.16}]]
        set y_cn_gate [gate_bar $cn bottom [expr {$x_ib2 - 0.16}]]
        stack $x_nb_drop $y_cb_gate 1 4
        stack $x_ib2 $y_cn_gate 1 4
        lappend cap_taps $y_top_tap
        set y_caps [expr {$y_top_tap + 1.2}]
    }
    set y_top $y_top_tap

    # Drop nb and ib to the tracks
    vbar m4 $x_nb_drop $y_nb $y_cb_gate 0.4
    v3 $x_nb_drop $y_nb
    vbar m4 $x_ib2 $y_cascode_gate $y_cn_gate 0.4

    # Draw the ground spine
    puts "foretune_amp: drawing the supplies"
    set x_vss [expr {$x_left - 1.6}]
    set x_ready_line [expr {$x_left - 0.8}]
    vbar m4 $x_vss $y_tap $y_top 0.6
    hbar m1 [expr {$x_vss - 0.3}] $x_left $y_tap 0.3
    stack $x_vss $y_tap 1 4
    comb $trim [evens $trim] $y_vss_band 0.45 [list $x_vss]
    stack $x_vss $y_vss_band 2 4
    route [list $x_rb_vss [expr {$y_upper + 1.0}] $x_vss [expr {$y_upper + 1.0}]]
    route [list $x_rb_vss [expr {$y_upper + 1.0}] $x_tap_q [expr {$y_upper + 1.0}] $x_tap_q $y_tap_q]
    v3 $x_vss [expr {$y_upper + 1.0}]
    foreach y $cap_taps {
        hbar m1 [expr {$x_vss - 0.3}] $x_left $y 0.3
        stack $x_vss $y 1 4
    }

    # Draw the supply spine
    set x_vdd [expr {$x_right + 0.8}]
    set x_right [expr {$x_vdd + 0.6}]
    vbar m4 $x_vdd $y_rail $y_r2_head 0.6
    hbar m1 $x_left $x_right $y_rail 0.44
    stack $x_vdd $y_rail 1 4
    hbar m2 [lindex $vdd_reg 0] $x_vdd $y_vdd_reg 0.45
    stack $x_vdd $y_vdd_reg 2 4
    route [list $x2 $y_r2_head $x_vdd $y_r2_head]

    # Tie the pre-charge well to vdd at the R2 head
    cut mcon [expr {$x_pre_ring - 0.085}] [expr {[dict get $pre y] - 1.5}] [expr {$x_pre_ring + 0.085}] [expr {[dict get $pre y] + 1.5}]
    rect m1 [expr {$x_pre_ring - 0.115}] [expr {[dict get $pre y] - 1.56}] [expr {$x_pre_ring + 0.115}] $y_r2_head
    stack $x_pre_ring $y_r2_head 1 3
    hbar m3 $x_pre_ring $x2 $y_r2_head 0.4
    v3 $x_vdd $y_r2_head
    vbar m3 $x_vdd $y_vdd_reg $y_r2_head 0.5

    # Carry ready to the pre-charge gate
    set x_ready [expr {$x_inv - 0.6}]
    rect m1 [expr {$x_ready - 0.16}] [expr {$y_logic - 0.16}] $x_inv [expr {$y_logic + 0.16}]
    stack $x_ready $y_logic 1 3
    route [list $x_ready $y_logic $x_ready_line $y_logic $x_ready_line $y_ready $x_pre_gate $y_ready $x_pre_gate $y_pre_gate]

    # Label the ports, and g1 for the probe
    pin vdd 1 metal4 $x_vdd [expr {$y_rail + 2.0}]
    pin vss 2 metal4 $x_vss [expr {$y_tap + 2.0}]
    pin res 4 metal2 0 $y_drain
    pin fb_in 5 metal4 [dict get $plate_cc column] [expr {([dict get $plate_cc top_y1] + [dict get $plate_cc top_y2]) / 2.0}]
    pin fb_out 6 metal2 [expr {$x2 + 2.0}] $y_drain
    pin ib 7 metal3 [expr {$x_half + 2.0}] $y_ib
    pin s1 8 metal2 0 $y_source
    pin s2 9 metal2 $x2 $y_source
    pin g1 0 metal3 0 $y_gate

    # Cut the queued contacts
    foreach item $cuts {rect {*}$item}

    # Save the cells and a GDS copy
    select top cell
    save foretune_amp
    writeall force
    gds write foretune_amp.gds
    puts "foretune_amp: wrote [pwd]/foretune_amp.mag"
} message]} {
    puts stderr "foretune_amp: $message"
    exit 1
}
quit -noprompt
