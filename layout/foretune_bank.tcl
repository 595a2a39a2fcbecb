# Foretune tuning bank layout

# Size the unit from its devices, in microns
# Write the finger without a trailing zero (3, not 3.0). Magic names a generated cell by a
# 30-bit hash of its parameter values, and the nfet "w 3.0 ... nf 2 guard 0" hashes like
# "w 2.0 ... nf 2 guard 1".
set mim 2.0
set finger 2.5
set switch_u [expr {$mim + 1.8}]
set follower_u [expr {$switch_u + 1.4}]
set gate_dy [expr {$finger / 2.0 + 0.275}]

# Stack the row: ground rail, left unit, right unit, supply rail
# The right unit sits 0.4 um higher, so that its stubs never share a track with the left unit's.
# The lower gate contact keeps 0.235 um from the ground rail's tap (licon.9), and the raised
# unit's gate stub keeps 0.14 um from the supply rail.
set rail_edge 0.07
set raise 0.4
set base_level [expr {$rail_edge + 0.775 + $gate_dy}]
set row [expr {$base_level + $raise + $gate_dy + 0.77 + $rail_edge}]
set mim_y [expr {$base_level + 0.1}]

# Set the floorplan
set line_u [expr {$follower_u + 0.9}]
set pair_width [expr {2 * $line_u + 6.6}]
set gap 1.7
set pair [expr {$pair_width + $gap}]
set reach_u [expr {$follower_u + 1.2}]
set lines {gate0 lift0 gate1 lift1 gate2 lift2 gate3 lift3 gate4 lift4 gate5 lift5}
set cuts {}
set placed {}

# Paint a rectangle given in microns, snapped to the 5 nm grid
proc um {value} {return [format %.3fum [expr {round($value * 200) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Queue the cuts until the end, so that no later metal covers them
proc cut {layer x y half} {lappend ::cuts [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]}
proc v1 {x y {wx 0.32} {wy 0.32}} {
    foreach layer {m1 m2} {rect $layer [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]}
    cut via1 $x $y 0.13
}
proc v2 {x y {wx 0.37} {wy 0.37}} {
    rect m2 [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via2 $x $y 0.14
}

# Stack two cuts each of via1 and via2 on a drain, one above the other
# The pairs take about 4 ohm off the switch's series resistance, for 0.04 fF more from plate to ground.
proc v12_pair {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.36}] [expr {$x + 0.13}] [expr {$y + 0.36}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.385}] [expr {$x + 0.14}] [expr {$y + 0.385}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.41}] [expr {$x + 0.17}] [expr {$y + 0.41}]
    lappend ::cuts [list via1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]]
    lappend ::cuts [list via2 [expr {$x - 0.14}] [expr {$y - 0.34}] [expr {$x + 0.14}] [expr {$y + 0.34}]]
}

# Place a kit device with its origin at (x, y)
proc place {name x y flip type args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    lappend ::placed $name $args
    select cell $name
    if {$flip} {sideways}
    lassign [instance list abutment $name] x1 y1 x2 y2
    if {$type eq "cap_mim_m3_1"} {
        # Anchor the MIM at the outer edge of its capm, which sits 0.2 um inside the fixed box.
        # That box leaves out the bottom-plate contact, so it is not centred on the cell.
        set origin_x [expr {$flip ? $x2 - 40 : $x1 + 40}]
        set origin_y [expr {($y1 + $y2) / 2.0}]
    } else {
        set origin_x [expr {($x1 + $x2) / 2.0}]
        set origin_y [expr {($y1 + $y2) / 2.0}]
    }
    set dx [expr {$x * 200 - $origin_x}]
    set dy [expr {$y * 200 - $origin_y}]
    if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx) / 200.0}]]}
    if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy) / 200.0}]]}
    select clear
}

# Map unit coordinates: u runs from the MIM's outer edge towards the devices, y from the row's foot
proc ux {u} {expr {$::unit_x + $::unit_side * $u}}
proc uy {y} {expr {$::unit_y + $y}}
proc urect {layer u1 y1 u2 y2} {rect $layer [ux $u1] [uy $y1] [ux $u2] [uy $y2]}
proc uv1 {u y {wu 0.32} {wy 0.32}} {v1 [ux $u] [uy $y] $wu $wy}

# Draw one unit, of kind "on" (a bank unit) or "off" (the dummy unit)
proc unit {name x side y kind} {
    set ::unit_x $x
    set ::unit_side $side
    set ::unit_y $y
    set flip [expr {$side < 0}]
    set level [expr {$::base_level + ($flip ? $::raise : 0)}]
    set s $::switch_u
    set f $::follower_u
    set g $::gate_dy
    place ${name}_c [ux 0] [uy $::mim_y] $flip cap_mim_m3_1 w $::mim l $::mim wmin $::mim lmin $::mim
    # Cover only the middle half of the shared drain with metal1 ("viasrc" is the generator's name for
    # the middle strip). The full strip couples 0.23 fF more to the source strips, and the local
    # interconnect left bare adds about 3.4 ohm, which the via pairs below win back.
    place ${name}_s [ux $s] [uy $level] $flip nfet_01v8 w $::finger l 0.15 nf 2 guard 0 viasrc 50
    place ${name}_l [ux $f] [uy $level] $flip nfet_01v8 w 0.42 l 0.15 nf 1 guard 0

    # Join both switch gates at the top, where the contact sits on the finger nearer the follower
    urect poly [expr {$s - 0.405}] [expr {$level + $g - 0.165}] [expr {$s + 0.405}] [expr {$level + $g + 0.165}]
    if {$kind ne "on"} {urect m1 [expr {$s + 0.095}] [expr {$level + $g - 0.13}] [expr {$s + 0.4}] [expr {$level + $g + 0.13}]}

    # Widen the unused lower gate contacts to the minimum metal1 area, away from the plate
    urect m1 [expr {$s - 0.54}] [expr {$level - $g - 0.115}] [expr {$s - 0.095}] [expr {$level - $g + 0.115}]
    urect m1 [expr {$f - 0.145}] [expr {$level - 0.75}] [expr {$f + 0.145}] [expr {$level - 0.37}]

    # Take both switch sources down to the row's ground rail
    # The tabs on an active unit stop 0.3 um above the feet, because the bottom plate lies over the
    # left one and the follower's source beside the right one.
    set foot [expr {$level - $::finger / 2.0}]
    urect m1 [expr {$s - 0.95}] $foot [expr {$s - 0.365}] [expr {$kind eq "on" ? $foot + 0.3 : $level + 0.2}]
    urect m1 [expr {$s - 0.95}] [expr {$::rail_edge + 0.25}] [expr {$s - 0.68}] $foot
    urect m1 [expr {$s + 0.365}] $foot [expr {$s + 0.8}] [expr {$kind eq "on" ? $foot + 0.3 : $level + $g + 0.13}]
    urect m1 [expr {$s + 0.53}] [expr {$::rail_edge + 0.25}] [expr {$s + 0.8}] $foot

    # Stack vias on the shared drain up to the bottom plate's tail, then join the follower's source
    v12_pair [ux $s] [uy $level]
    if {$kind eq "on"} {
        urect m2 $s [expr {$level - 0.07}] [expr {$f - 0.22}] [expr {$level + 0.07}]
    } else {
        # Keep the wide bar on the dummy, since it also encloses the dummy's via to ground
        urect m2 [expr {$s - 0.71}] [expr {$level - 0.16}] [expr {$f + 0.35}] [expr {$level + 0.16}]
    }
    uv1 [expr {$f - 0.22}] $level 0.26 0.32

    if {$kind eq "on"} {
        # Feed the follower's drain from the row's supply rail and join the top plate to its bar
        set rail [expr {$::row - $::rail_edge - 0.25}]
        urect m2 [expr {$f + 0.09}] [expr {$level - 0.16}] [expr {$f + 0.35}] [expr {$rail + 0.16}]
        uv1 [expr {$f + 0.22}] $level 0.26 0.32
        uv1 [expr {$f + 0.22}] $rail 0.26 0.32
        urect m4 [expr {0.4 - $::gap / 2}] [expr {$::mim_y - 0.6}] 0.3 [expr {$::mim_y + 0.6}]
        return $level
    }

    # Tie every terminal of a dummy to ground
    uv1 [expr {$s - 0.58}] $level 0.26 0.26
    urect m4 [expr {$::mim - 0.3}] [expr {$::mim_y - 0.5}] [expr {$::mim + 1.2}] [expr {$::mim_y + 0.5}]
    uv1 [expr {$f + 0.22}] $level 0.26 0.32
    urect m1 [expr {$s + 0.53}] [expr {$level + 0.355}] [expr {$f + 0.145}] [expr {$level + 0.615}]
    return $level
}

# Draw one edge dummy, a MIM alone with both plates on the row's ground rail
# The ring only evens out the MIM etch at the array's edge. Transistors here would cost
# simulation time and match nothing.
proc edge_mim {name x side y} {
    set ::unit_x $x
    set ::unit_side $side
    set ::unit_y $y
    set flip [expr {$side < 0}]
    set level [expr {$::base_level + ($flip ? $::raise : 0)}]
    set s $::switch_u
    place ${name}_c [ux 0] [uy $::mim_y] $flip cap_mim_m3_1 w $::mim l $::mim wmin $::mim lmin $::mim

    # Strap the top plate to the bottom plate's tail
    urect m4 [expr {$::mim - 0.3}] [expr {$::mim_y - 0.5}] [expr {$::mim + 1.2}] [expr {$::mim_y + 0.5}]

    # Drop the tail to the ground rail where the unit's switch drain would be
    v2 [ux $s] [uy $level]
    urect m2 [expr {$s - 0.71}] [expr {$level - 0.16}] [expr {$s + 0.185}] [expr {$level + 0.16}]
    uv1 [expr {$s - 0.58}] $level 0.26 0.26
    urect m1 [expr {$s - 0.95}] [expr {$::rail_edge + 0.25}] [expr {$s - 0.45}] [expr {$level + 0.2}]
}

# Give the strip centres, gate centres and guard-ring half sizes of a generated MOS
proc strips {fingers} {
    if {$fingers == 1} {return {-0.22 0.22}}
    set list {}
    for {set i 0} {$i <= $fingers} {incr i} {lappend list [expr {($i - $fingers / 2.0) * 0.48}]}
    return $list
}
proc gates {fingers} {
    set list {}
    for {set i 0} {$i < $fingers} {incr i} {lappend list [expr {($i - ($fingers - 1) / 2.0) * 0.48}]}
    return $list
}
proc ring_width {fingers} {expr {$fingers == 1 ? 0.79 : 0.24 * $fingers + 0.57}}
proc ring_height {type width} {expr {$width / 2.0 + ($type eq "n" ? 0.785 : 0.83)}}

# Draw one driver transistor, sources to the outer side (dir) and drains to the inner line
proc driver_mos {name type x y width fingers dir inner gate_x out_x rail tied} {
    place $name $x $y 0 ${type}fet_01v8 w $width l 0.15 nf $fingers guard 1
    set edge [expr {$width / 2.0}]
    lassign [expr {$type eq "n" ? {0.16 0.39 0.44} : {0.205 0.435 0.485}}] near far poly
    set in [expr {-$dir}]
    set first [expr {$x + [lindex [gates $fingers] 0]}]
    set last [expr {$x + [lindex [gates $fingers] end]}]

    # Join the gates on poly, since the generator alternates their contacts, and run them to the gate line
    if {$fingers > 1} {rect poly [expr {$first - 0.165}] [expr {$y + $in * ($edge + 0.11)}] [expr {$last + 0.165}] [expr {$y + $in * ($edge + $poly)}]}
    rect m1 [expr {$gate_x - 0.15}] [expr {$y + $in * ($edge + $near)}] [expr {$last + 0.145}] [expr {$y + $in * ($edge + $far)}]
    rect m1 [expr {min($first - 0.145, $x - 0.3)}] [expr {$y + $dir * ($edge + $near)}] [expr {max($last + 0.145, $x + 0.3)}] [expr {$y + $dir * ($edge + $far)}]

    # Run every strip out on metal2: sources to the guard ring, drains to the inner line
    set outer [expr {$y + $dir * [ring_height $type $width]}]
    set sources {}
    set drains {}
    foreach offset [strips $fingers] {
        set strip [expr {$x + $offset}]
        v1 $strip $y 0.26 0.32
        if {[llength $sources] == [llength $drains]} {
            lappend sources $strip
            rect m2 [expr {$strip - 0.13}] $y [expr {$strip + 0.13}] $outer
            if {$tied} {v1 $strip $outer 0.26 0.32}
        } else {
            lappend drains $strip
            rect m2 [expr {$strip - 0.13}] $y [expr {$strip + 0.13}] $inner
        }
    }

    # Join the sources over the guard ring, which metal1 ties to the rail
    set left [expr {[lindex $sources 0] - 0.13}]
    set right [expr {max([lindex $sources end] + 0.13, $left + 0.6)}]
    rect m2 $left [expr {$outer - 0.16}] $right [expr {$outer + 0.16}]
    rect m1 [expr {$left - 0.06}] [expr {$outer - 0.16}] [expr {$right + 0.06}] [expr {$outer + 0.16}]
    rect m1 [expr {$left - 0.06}] $outer [expr {$right + 0.06}] $rail
    rect li $left [expr {$outer - 0.085}] $right [expr {$outer + 0.085}]
    lappend ::cuts [list mcon $left [expr {$outer - 0.085}] $right [expr {$outer + 0.085}]]

    # Join the drains on the inner line, out to the column's output where there is one
    set left [expr {[lindex $drains 0] - 0.13}]
    set right [expr {max([lindex $drains end] + 0.13, $left + 0.6)}]
    if {$out_x ne ""} {set right [expr {max($right, $out_x + 0.15)}]}
    rect m2 $left [expr {$inner - 0.16}] $right [expr {$inner + 0.16}]
    return [list [expr {$y + $in * ($edge + ($near + $far) / 2)}] [lindex $sources 0] $outer [lindex $drains 0]]
}

# Size bit k's driver: each column's name, then fingers and finger width of its nfet and pfet
proc driver_columns {k} {
    set size [dict merge {wna 0.42 wpa 0.84 wnb 0.42 wpb 0.84 wn 2 wp 1 nf 2} [lindex $::driver_sizes $k]]
    dict with size {}
    set columns {}
    foreach column {N1 N2 A B F} n [list 1 1 $wna $wnb $wn] p [list 1 1 $wpa $wpb $wp] {
        set least [expr {$column eq "F" ? $nf : 1}]
        set fingers_n [expr {max($least, int(ceil($n / $::widest_n - 1e-9)))}]
        set fingers_p [expr {max($least, int(ceil($p / $::widest_p - 1e-9)))}]
        if {$column eq "F" && ($fingers_n != $nf || $fingers_p != $nf)} {
            error "bit $k needs $fingers_n and $fingers_p fingers in its last stage, but the schematic says nf $nf"
        }
        lappend columns $column $fingers_n [expr {double($n) / $fingers_n}] $fingers_p [expr {double($p) / $fingers_p}]
    }
    return $columns
}

# Place bit k's columns from x, 1.6 um apart: each column's centre, gate line and output line
proc driver_place {k x} {
    set left $x
    foreach {column fingers_n width_n fingers_p width_p} [driver_columns $k] {
        set half [expr {max([ring_width $fingers_n], [ring_width $fingers_p]) + 0.265}]
        dict set place $column [list [expr {$left + 1.6 + $half}] [expr {$left + 1.2}] [expr {$left + 2.0 + 2 * $half}]]
        set left [expr {$left + 1.6 + 2 * $half}]
    }
    dict set place width [expr {$left + 1.6 - $x}]
    dict set place right $left
    return $place
}

# Draw bit k's driver from x, with its ground rail at y; return where its outputs rise
proc driver {k x y} {
    set place [driver_place $k $x]
    foreach column {N1 N2 A B F} {lassign [dict get $place $column] centre($column) gate_x($column) out_x($column)}
    set y_n [expr {$y + 1.3 + $::high_n + 0.265}]
    set inner_n [expr {$y_n + $::high_n + 0.5}]
    set link [expr {$inner_n + 0.7}]
    set inner_p [expr {$link + 0.7}]
    set y_p [expr {$inner_p + 0.5 + $::high_p + 0.265}]
    set top [expr {$y_p + $::high_p + 0.765}]
    rect nwell [expr {$x + 1.6}] [expr {$y_p - $::high_p - 0.265}] [dict get $place right] [expr {$y_p + $::high_p + 0.265}]

    # Draw each column's pair and join its gates on metal1 beside it
    foreach {column fingers_n width_n fingers_p width_p} [driver_columns $k] {
        set out [expr {$column in {N1 A B F} ? $out_x($column) : ""}]
        set tied [expr {$column ne "N1"}]
        lassign [driver_mos xd${k}_${column}n n $centre($column) $y_n $width_n $fingers_n -1 $inner_n $gate_x($column) $out [expr {$y + 0.4}] $tied] gate_n source_n outer_n drain_n
        if {$column eq "N1"} {set out $gate_x(A)}
        lassign [driver_mos xd${k}_${column}p p $centre($column) $y_p $width_p $fingers_p 1 $inner_p $gate_x($column) $out [expr {$top + 0.4}] 1] gate_p
        rect m1 [expr {$gate_x($column) - 0.15}] $gate_n [expr {$gate_x($column) + 0.15}] $gate_p
        if {$column in {N1 A B F}} {rect m2 [expr {$out_x($column) - 0.15}] [expr {$inner_n - 0.16}] [expr {$out_x($column) + 0.15}] [expr {$inner_p + 0.16}]}
        set pins($column) [list $gate_n $source_n $outer_n $drain_n]
    }

    # Chain the stages: nand into A, A into B, B into F
    v1 $gate_x(A) $inner_p 0.3 0.32
    foreach from {A B} to {B F} {
        v1 $out_x($from) $link 0.3 0.32
        rect m1 $out_x($from) [expr {$link - 0.15}] $gate_x($to) [expr {$link + 0.15}]
    }

    # Join the series pair's middle node on metal3
    lassign $pins(N1) gate_n1 source_n1 outer_n1
    lassign $pins(N2) gate_n2 - - drain_n2
    v2 $source_n1 $outer_n1 0.37 0.32
    v2 $drain_n2 $inner_n 0.37 0.32
    rect m3 [expr {$source_n1 - 0.2}] $outer_n1 [expr {$source_n1 + 0.2}] [expr {$inner_n + 0.2}]
    rect m3 $source_n1 [expr {$inner_n - 0.2}] $drain_n2 [expr {$inner_n + 0.2}]

    # Bring code and en in from below the ground rail
    v1 $gate_x(N1) $gate_n1 0.3 0.32
    rect m2 [expr {$gate_x(N1) - 0.15}] [expr {$y - 1.6}] [expr {$gate_x(N1) + 0.15}] $gate_n1
    set ::code_at($k) [list $gate_x(N1) [expr {$y - 1.4}]]
    v1 $gate_x(N2) $gate_n2 0.3 0.32
    rect m2 [expr {$gate_x(N2) - 0.15}] [expr {$y - 0.8}] [expr {$gate_x(N2) + 0.15}] $gate_n2
    v2 $gate_x(N2) [expr {$y - 0.6}] 0.3 0.37
    lappend ::en_at $gate_x(N2)
    return [list $out_x(F) $out_x(B) $inner_p $top]
}

# Check whether a driver row from x has an output riser under a channel line that ends lower on the bus
proc clash {x} {
    for {set k 0} {$k < 6} {incr k} {
        set place [driver_place $k $x]
        foreach i [list [expr {2 * $k}] [expr {2 * $k + 1}]] column {F B} {
            set riser [lindex [dict get $place $column] 2]
            for {set p 0} {$p < 4} {incr p} {
                for {set j [expr {$i + 1}]} {$j < 12} {incr j} {
                    if {[info exists ::reach($p,$j)] && abs($p * $::pair + $::line_u + 0.6 * $j - $riser) < 0.5} {return 1}
                }
            }
        }
        set x [expr {$x + [dict get $place width]}]
    }
    return 0
}

# Label a port on metal
proc pin {name index layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name FreeSans 0 0 0 0 c $layer
    port make $index
}

# Build in build/layout, where the generated device cells land beside the top cell.
# Magic exits with status 0 after a failed script, so any error here exits with status 1.
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete foretune_bank.mag foretune_bank.gds
    drc off
    load foretune_bank -silent
    puts "foretune_bank: drawing into [pwd]"

    # Assign the bits to the 8 x 8 array: bit 5 on the checkerboard, the rest in point-symmetric pairs
    for {set r 0} {$r < 8} {incr r} {
        for {set c 0} {$c < 8} {incr c} {
            if {($r + $c) % 2} {set bit($r,$c) 5}
        }
    }
    foreach {a b k} {2 2 0  1 1 1  1 3 2  3 1 2  0 0 3  0 2 3  2 0 3  3 3 3  0 1 4  0 3 4  1 0 4  1 2 4  2 1 4  2 3 4  3 0 4  3 2 4} {
        set bit([expr {2 * $a}],[expr {2 * $b}]) $k
        set bit([expr {7 - 2 * $a}],[expr {7 - 2 * $b}]) $k
    }
    set bit(4,4) dummy

    # Draw the array in its ring of dummy MIMs, with a stub from each unit to its channel line
    puts "foretune_bank: drawing 64 units and 36 edge MIMs"
    for {set k 0} {$k < 6} {incr k} {set count($k) 0}
    for {set r -1} {$r <= 8} {incr r} {
        for {set c -1} {$c <= 8} {incr c} {
            set p [expr {$c < 0 ? -1 : $c / 2}]
            set side [expr {$c % 2 ? -1 : 1}]
            set x [expr {$p * $pair + ($side > 0 ? 0 : $pair_width)}]
            if {$c < 0} {set x [expr {-$gap}]}
            if {$c > 7} {set x [expr {3 * $pair + $pair_width + $gap}]; set side 1}
            set y [expr {$r * $row}]
            if {$r < 0 || $r > 7 || $c < 0 || $c > 7} {
                edge_mim ring_${r}_$c $x $side $y
                continue
            }
            if {$bit($r,$c) eq "dummy"} {
                unit dummy $x $side $y off
                continue
            }
            set k $bit($r,$c)
            set name xb${k}_$count($k)
            incr count($k)
            set level [unit $name $x $side $y on]

            # Name two plates for the benches' probes. Magic refuses "/" in a label, and signoff reads xbank.xb5_0.plate as xb5_0_plate.
            if {$name in {xb5_0 xb5_31}} {
                set u [expr {$switch_u + 0.6}]
                box [um [ux $u]] [um [uy $level]] [um [ux $u]] [um [uy $level]]
                label ${name}_plate c metal2
            }
            set tracks [list [expr {$level + $gate_dy}] [expr {$level + 0.485}]]
            set starts [list [expr {$switch_u + 0.095}] [expr {$follower_u - 0.145}]]
            foreach net [list gate$k lift$k] track $tracks start $starts {
                set i [lsearch $lines $net]
                set u [expr {$side > 0 ? $line_u + 0.6 * $i : $pair_width - $line_u - 0.6 * $i}]
                urect m1 $start [expr {$track - 0.13}] [expr {$u + 0.16}] [expr {$track + 0.13}]
                uv1 $u $track 0.32 0.26
                if {![info exists reach($p,$i)] || $reach($p,$i) < [uy $track]} {set reach($p,$i) [uy $track]}
            }
        }
    }

    # Run each channel's lines down to the bus, leaving out those that no unit beside it uses
    set bus_y {}
    for {set i 0} {$i < 12} {incr i} {lappend bus_y [expr {-$row - 0.8 - 0.7 * $i}]}
    for {set p 0} {$p < 4} {incr p} {
        for {set i 0} {$i < 12} {incr i} {
            if {![info exists reach($p,$i)]} continue
            set x [expr {$p * $pair + $line_u + 0.6 * $i}]
            set y [lindex $bus_y $i]
            rect m2 [expr {$x - 0.15}] [expr {$y - 0.185}] [expr {$x + 0.15}] [expr {$reach($p,$i) + 0.13}]
            v2 $x $y 0.3 0.37
            lappend taps($i) $x
        }
    }

    # Place the six drivers in a row under the bus, near the array's centre but clear of the channel lines
    puts "foretune_bank: drawing the bit drivers"
    set driver_sizes {
        {wn 2 wp 1 nf 1}
        {wnb 0.5 wpb 1 wn 4 wp 2 nf 1}
        {wnb 1 wpb 2 wn 8 wp 4 nf 1}
        {wnb 2 wpb 4 wn 16 wp 8 nf 2}
        {wna 1 wpa 2 wnb 4 wpb 8 wn 32 wp 16 nf 2}
        {wna 2 wpa 4 wnb 8 wpb 16 wn 64 wp 32 nf 4}
    }

    # Set the widest fingers from the last stages, and the rows' heights from them
    # Every finger is a separate device in the extracted netlist. A device is split only where
    # one finger would not fit its row.
    set widest_n 16
    set widest_p 8
    set high_n [ring_height n $widest_n]
    set high_p [ring_height p $widest_p]
    set width 0
    for {set k 0} {$k < 6} {incr k} {set width [expr {$width + [dict get [driver_place $k 0] width]}]}
    set centre [expr {(3 * $pair + $pair_width) / 2}]
    set x [expr {$centre - $width / 2}]
    while {[clash $x]} {set x [expr {$x + 0.1}]}
    set x_first $x
    set y_driver [expr {[lindex $bus_y end] - 1.2 - (4.995 + 2 * $high_n + 2 * $high_p + 0.8)}]
    for {set k 0} {$k < 6} {incr k} {
        lassign [driver $k $x $y_driver] gate_x lift_x rise driver_top
        foreach net [list gate$k lift$k] riser [list $gate_x $lift_x] {
            set i [lsearch $lines $net]
            set y [lindex $bus_y $i]
            rect m2 [expr {$riser - 0.15}] [expr {$rise - 0.16}] [expr {$riser + 0.15}] [expr {$y + 0.185}]
            v2 $riser $y 0.3 0.37
            lappend taps($i) $riser
        }
        set x [expr {$x + [dict get [driver_place $k $x] width]}]
    }

    # Join each net's channel lines and driver output on its bus line
    for {set i 0} {$i < 12} {incr i} {
        set y [lindex $bus_y $i]
        set ends [lsort -real $taps($i)]
        rect m3 [expr {[lindex $ends 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $ends end] + 0.2}] [expr {$y + 0.2}]
    }

    # Join every driver's en on metal3 under the row
    set en_ends [lsort -real $en_at]
    rect m3 [expr {[lindex $en_ends 0] - 0.2}] [expr {$y_driver - 0.8}] [expr {[lindex $en_ends end] + 0.2}] [expr {$y_driver - 0.4}]

    # Draw each row's ground rail over a substrate tap, and its supply rail
    set x_left [expr {min(-$gap - $reach_u, $x_first) - 1.6}]
    set x_right [expr {max(3 * $pair + $pair_width + $gap + $reach_u, $x) + 1.6}]
    for {set r -1} {$r <= 8} {incr r} {
        set y [expr {$r * $row}]
        set ground [expr {$y + $rail_edge + 0.25}]
        set supply [expr {$y + $row - $rail_edge - 0.25}]
        rect m1 $x_left [expr {$ground - 0.25}] $x_right [expr {$ground + 0.25}]
        rect psd [expr {$x_left + 0.2}] [expr {$ground - 0.205}] [expr {$x_right - 0.2}] [expr {$ground + 0.205}]
        rect li [expr {$x_left + 0.24}] [expr {$ground - 0.085}] [expr {$x_right - 0.24}] [expr {$ground + 0.085}]
        lappend cuts [list psc [expr {$x_left + 0.32}] [expr {$ground - 0.085}] [expr {$x_right - 0.32}] [expr {$ground + 0.085}]]
        lappend cuts [list mcon [expr {$x_left + 0.4}] [expr {$ground - 0.085}] [expr {$x_right - 0.4}] [expr {$ground + 0.085}]]
        rect m1 $x_left [expr {$supply - 0.25}] $x_right [expr {$supply + 0.25}]
        v1 [expr {$x_left + 0.5}] $ground 0.4 0.4
        v1 [expr {$x_right - 0.5}] $supply 0.4 0.4
    }
    rect m1 $x_left $y_driver $x_right [expr {$y_driver + 0.8}]
    rect m1 $x_left $driver_top $x_right [expr {$driver_top + 0.8}]
    v1 [expr {$x_left + 0.5}] [expr {$y_driver + 0.4}] 0.4 0.4
    v1 [expr {$x_right - 0.5}] [expr {$driver_top + 0.4}] 0.4 0.4

    # Draw the ground strap on the left and the supply strap on the right
    rect m2 $x_left $y_driver [expr {$x_left + 1.0}] [expr {8 * $row + 1.0}]
    rect m2 [expr {$x_right - 1.0}] $driver_top $x_right [expr {9 * $row - $rail_edge}]

    # Join the top plates: a metal4 bar in every gap between MIM columns, and a spine above the ring
    set bars {}
    for {set p -1} {$p < 4} {incr p} {lappend bars [expr {$p * $pair + $pair_width + $gap / 2}]}
    foreach bar $bars {rect m4 [expr {$bar - 0.4}] [expr {$mim_y - 0.6}] [expr {$bar + 0.4}] [expr {9 * $row + 1.0}]}
    rect m4 [expr {[lindex $bars 0] - 0.4}] [expr {9 * $row}] [expr {[lindex $bars end] + 0.4}] [expr {9 * $row + 1.0}]

    # Check every device against the cell it uses, since a hash collision redraws a cell in place
    foreach {name wanted} $placed {
        set cell [instance list celldef $name]
        set have [cellname list property $cell parameters]
        dict for {key value} $wanted {
            set found [expr {[dict exists $have $key] ? [dict get $have $key] : "nothing"}]
            if {$found != $value} {error "$name uses $cell, which was redrawn with $key $found instead of $value"}
        }
    }

    # Cut the queued contacts and vias
    foreach item $cuts {rect {*}$item}

    # Label the ports in the schematic's order
    pin vdd 1 metal2 [expr {$x_right - 0.5}] [expr {8 * $row + 4.0}]
    pin vss 2 metal2 [expr {$x_left + 0.5}] [expr {8 * $row}]
    pin en 3 metal3 [lindex $en_ends 0] [expr {$y_driver - 0.6}]
    pin top 4 metal4 $centre [expr {9 * $row + 0.5}]
    for {set k 0} {$k < 6} {incr k} {pin code$k [expr {5 + $k}] metal2 {*}$code_at($k)}

    # Save the cells, and a GDS copy for viewing
    select top cell
    save foretune_bank
    writeall force
    gds write foretune_bank.gds
    puts "foretune_bank: wrote [pwd]/foretune_bank.mag"
} message]} {
    puts stderr "foretune_bank: $message"
    exit 1
}
quit -noprompt
