# Foretune bias mirror layout

# Paint in microns on the 5 nm grid
proc um {value} {return [format %.3fum [expr {round($value * 200) / 200.0}]]}
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Queue the cuts, so that no later metal paints over them
set cuts {}
proc cut {layer x y wx wy} {lappend ::cuts [list $layer [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]]}
proc v1 {x y {wx 0.26} {wy 0.32}} {
    foreach layer {m1 m2} {rect $layer [expr {$x - $wx / 2}] [expr {$y - $wy / 2}] [expr {$x + $wx / 2}] [expr {$y + $wy / 2}]}
    cut via1 $x $y 0.26 0.26
}
proc v2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via2 $x $y 0.28 0.28
}
proc v3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via3 $x $y 0.32 0.32
}

# Generate each device kind once
proc proto {key type args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type mirror_$key {*}$args
    set ::proto($key) [instance list celldef mirror_$key]
    select cell mirror_$key
    delete
    select clear
    set ::geometry($key) [list $type $args]
}

# Place a cell by its origin
proc put {name cell x y {orient {}}} {
    box 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# Place a MOS and return its strips, gates, diffusion and gate pad row
# The offsets are the generator's: contacts on one side move the diffusion 0.18 um (p) or 0.155 um (n)
# the other way, and the pad row starts 0.205 um (p) or 0.16 um (n) beyond it.
proc mos {name key x y} {
    put $name $::proto($key) $x $y
    lassign $::geometry($key) type args
    set p [dict merge {nf 1 topc 1} $args]
    set w [expr {double([dict get $p w])}]
    set l [expr {double([dict get $p l])}]
    set nf [dict get $p nf]
    set pitch [expr {$l + 0.29}]
    set pmos [string match p* $type]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    set gap [expr {$pmos ? 0.205 : 0.16}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {lappend strips [expr {$x + ($i - $nf / 2.0) * $pitch}]}
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {lappend gates [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]}
    if {[dict get $p topc]} {
        set d1 [expr {$y - $w / 2 - $shift}]
        set d2 [expr {$y + $w / 2 - $shift}]
        set pad_near [expr {$d2 + $gap}]
        set side 1
    } else {
        set d1 [expr {$y - $w / 2 + $shift}]
        set d2 [expr {$y + $w / 2 + $shift}]
        set pad_near [expr {$d1 - $gap}]
        set side -1
    }
    set half [expr {max($l / 2 - 0.02, 0.145)}]
    return [dict create strips $strips gates $gates d1 $d1 d2 $d2 near $pad_near side $side half $half]
}

# Join the gate pads
proc bar {dev} {
    dict with dev {}
    set far [expr {$near + $side * 0.23}]
    rect m1 [expr {[lindex $gates 0] - $half}] $near [expr {[lindex $gates end] + $half}] $far
}

# Take the gate pads up a via
proc gate_via {dev x} {
    dict with dev {}
    set far [expr {$near + $side * 0.32}]
    set left [expr {min($x - 0.13, [lindex $gates 0] - $half)}]
    set right [expr {max($x + 0.13, [lindex $gates end] + $half)}]
    rect m1 $left $near $right [expr {$near + $side * 0.23}]
    v1 $x [expr {($near + $far) / 2}]
    return [expr {($near + $far) / 2}]
}

# Tie a drain to the gate pads
proc diode {dev x} {
    dict with dev {}
    set edge [expr {$side > 0 ? $d2 : $d1}]
    rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $near
}

# Run a source to its rail
proc to_rail {dev x edge} {
    dict with dev {}
    set from [expr {abs($edge - $d1) < abs($edge - $d2) ? $d1 : $d2}]
    rect m1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $edge
}

# Bridge the facing strips of two neighbours in a series string
proc bridge {left right dev} {
    dict with dev {}
    set mid [expr {($d1 + $d2) / 2}]
    rect m1 [expr {$left - 0.115}] [expr {$mid - 0.5}] [expr {$right + 0.115}] [expr {$mid + 0.5}]
}

# Put a via on a strip
proc strip_via {dev x} {
    dict with dev {}
    set mid [expr {($d1 + $d2) / 2}]
    set y [expr {$side > 0 ? max($d2 - 0.3, $mid) : min($d1 + 0.3, $mid)}]
    v1 $x $y
    return $y
}

# Run a stub to a channel track
# A stub that would touch another net's stub stops the build, because the channel is packed by hand.
set stubs {}
proc drop {net x y} {
    set top $::track($net)
    set low [expr {min($y, $top) - 0.2}]
    set high [expr {max($y, $top) + 0.2}]
    foreach stub $::stubs {
        lassign $stub other ox olow ohigh
        if {$other ne $net && abs($ox - $x) < 0.39 && $low < $ohigh && $olow < $high} {
            error "the $net stub at x = $x crosses the $other stub at x = $ox"
        }
    }
    lappend ::stubs [list $net $x $low $high]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $top
    if {$net ni $::metal2_tracks} {v2 $x $top}
    lappend ::taps($net) $x
}

# Run a metal2 stub over metal2 tracks on metal3
# It climbs on metal3 from low to high and lands on metal2 at y2.
proc hop {x y1 low high y2} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $low)}] [expr {$x + 0.13}] [expr {max($y1, $low)}]
    v2 $x $low
    rect m3 [expr {$x - 0.2}] [expr {min($low, $high)}] [expr {$x + 0.2}] [expr {max($low, $high)}]
    v2 $x $high
    rect m2 [expr {$x - 0.13}] [expr {min($high, $y2)}] [expr {$x + 0.13}] [expr {max($high, $y2)}]
}

# Draw a tapped rail
proc rail {kind x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    if {$kind eq "n"} {
        rect nwell [expr {$x1 + 0.02}] [expr {$y - 0.4}] [expr {$x2 - 0.02}] [expr {$y + 0.4}]
    }
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] [expr {$x1 + 0.2}] [expr {$y - 0.205}] [expr {$x2 - 0.2}] [expr {$y + 0.205}]
    rect li [expr {$x1 + 0.24}] [expr {$y - 0.085}] [expr {$x2 - 0.24}] [expr {$y + 0.085}]
    lappend ::cuts [list [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x1 + 0.32}] [expr {$y - 0.085}] [expr {$x2 - 0.32}] [expr {$y + 0.085}]]
    lappend ::cuts [list mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]]
}

# Take a cell pin up to metal2
proc cell_pin {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    cut mcon $x $y 0.17 0.17
    v1 $x $y
}

# Label a port
proc pin {name index layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name FreeSans 0 0 0 0 c $layer
    port make $index
}

# Build in build/layout and fail loudly
# Other blocks share the folder, so only this block's own top files are removed.
if {[catch {
    file mkdir build/layout
    cd build/layout
    file delete -force foretune_mirror.mag foretune_mirror.gds
    drc off
    snap internal
    load foretune_mirror -silent
    puts "foretune_mirror: drawing into [pwd]"

    # Generate the devices
    proto unit_p pfet_01v8 w 10 l 0.9 nf 2 guard 0 topc 1 botc 0
    proto unit_pd pfet_01v8 w 19 l 0.9 nf 1 guard 0 topc 1 botc 0
    proto unit_pb pfet_01v8 w 22.5 l 0.9 nf 1 guard 0 topc 1 botc 0
    proto unit_p_dummy pfet_01v8 w 10 l 0.9 nf 2 guard 0 topc 0 botc 1
    proto cascode pfet_01v8 w 8 l 0.22 nf 1 guard 0 topc 0 botc 1
    proto cascode_dummy pfet_01v8 w 8 l 0.22 nf 1 guard 0 topc 1 botc 0
    proto cascode_bank pfet_01v8 w 8 l 0.22 nf 17 guard 0 topc 0 botc 1
    proto unit_n nfet_01v8 w 10 l 1 nf 1 guard 0 topc 1 botc 0
    proto unit_n_dummy nfet_01v8 w 10 l 1 nf 1 guard 0 topc 0 botc 1
    proto half_p pfet_01v8 w 10 l 0.9 nf 1 guard 0 topc 0 botc 1
    proto vc_diode pfet_01v8 w 2.5 l 0.9 nf 1 guard 0 topc 0 botc 1
    proto park_p pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
    proto replica pfet_01v8 w 32 l 0.9 nf 16 guard 0 topc 0 botc 1
    proto replica_vc pfet_01v8 w 20 l 0.9 nf 1 guard 0 topc 0 botc 1
    proto park_n nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
    proto sink_rep nfet_01v8 w 8 l 1 nf 1 guard 0 topc 1 botc 0
    proto sink_repc nfet_01v8 w 3 l 1 nf 1 guard 0 topc 1 botc 0
    proto switch nfet_01v8 w 4 l 0.15 nf 1 guard 0 topc 1 botc 0
    proto switch_iref nfet_01v8 w 12 l 0.15 nf 1 guard 0 topc 1 botc 0
    proto boost nfet_01v8 w 3 l 0.15 nf 1 guard 0 topc 1 botc 0
    proto cap_vc cap_mim_m3_1 w 24 l 24 wmin 24 lmin 24
    proto cap_td cap_mim_m3_1 w 16 l 16 wmin 16 lmin 16
    proto res_td res_high_po_0p35 w 0.35 l 60

    # Set the floorplan
    # The units hang below the x1, ib and xd tracks, which fill the room under the cascode gate bar.
    # The unit rail sits 1.02 um below the 22.5 um ib units, so that they clear its taps.
    # Magic couples metal up to 8 um apart. The ends of the string units keep clear of other
    # nets' tracks, by 6.5 um above the PMOS row, 6 um below it and 8.5 um above the NMOS row,
    # the distances at which the extraction no longer finds 1 aF between a track and an inner node.
    set x0 2.0
    set pitch 3.4
    set y_cascode 25.0
    set clear_top 6.5
    set clear_below 6.0
    set clear_sources 8.5
    set top [expr {17.45 - $clear_top}]
    set y_unit [expr {$top - 4.82}]
    set rail_unit [expr {$top - 22.5 - 1.02}]
    set y_source [expr {$top - 22.5 - $clear_below - 1.3 - $clear_sources - 4.845}]
    set rail_n [expr {$y_source - 6.1}]
    set rail_cascode [expr {$y_cascode + 5.4}]
    set tracks {i1 nk vbn iref vc en enb enk td tdb bstb bst rep repc vdd}
    foreach net $tracks {set track($net) [expr {32.2 + 0.8 * [lsearch $tracks $net]}]}

    # Space i1 and x1 from their neighbours
    # Every femtofarad on i1 loads the resonator, so its track keeps an empty one beside it.
    # x1 runs the whole unit row, so it too keeps an empty track between it and ib.
    set track(i1) 31.4
    set track(x1) [expr {$top + $clear_top + 0.25}]
    set track(ib) [expr {$track(x1) + 1.6}]
    set track(xd) [expr {$track(x1) + 2.4}]
    set track(s2) [expr {$y_source + 4.845 + $clear_sources + 0.25}]
    set track(s1) [expr {$track(s2) + 0.8}]
    set metal2_tracks {x1 ib xd s1 s2}

    # Order the PMOS units
    # The input unit is the centre. Outwards on each side come an id string, two i1 units, an ib
    # string, two i1 units and the same again, so that every branch is mirrored about the input.
    # Each string has its output unit 4 inside and its vdd unit 1 outside. The 17th i1 unit sits
    # right of the input and a dummy mirrors it, which puts the i1 centroid 0.2 um right of centre.
    set id {id4 id3 id2 id1}
    set ib {ib4 ib3 ib2 ib1}
    set side [list {*}$id i1 i1 {*}$ib i1 i1 {*}$id i1 i1 {*}$ib i1 i1]
    set units [list dummy {*}[lreverse [list dummy {*}$side]] in i1 {*}$side dummy]
    set centre [lsearch $units in]
    set last [expr {[llength $units] - 1}]

    # Space the PMOS columns
    # A string unit takes 2.6 um and a two-finger unit 3.4 um, and a string keeps 2 um more from
    # the units beside it. Magic still couples a strip to diffusion beyond the strips next to it,
    # and at these spacings an inner node couples to no strip but its own string's and vdd's. The
    # row ends at 185 um, where the cascode outputs over the centre miss the stubs of the bias devices.
    set end 185.0
    set columns {}
    set x 0.0
    foreach kind $units {
        set half [expr {[string match {i[bd][1-4]} $kind] ? 1.3 : 1.7}]
        if {[llength $columns]} {set x [expr {$x + $previous + $half + ($half != $previous ? 2.0 : 0)}]}
        lappend columns $x
        set previous $half
    }
    set columns [lmap x $columns {expr {$x + $end - [lindex $columns end]}}]
    proc col {c} {lindex $::columns $c}

    # Draw the PMOS units
    # Units line up at their gate pads, so the taller string units reach further down. Dummies sit
    # 0.36 um low, which lines their diffusion up with the i1 units' although their gate pads
    # are on the other side.
    puts "foretune_mirror: drawing 50 PMOS units in one row"
    array set drawn {i1 0 id 0 ib 0}
    set chain {}
    for {set c 0} {$c <= $last} {incr c} {
        set kind [lindex $units $c]
        set x [col $c]
        if {$kind eq "dummy"} {
            mos mirror_dummy_unit$c unit_p_dummy $x [expr {$y_unit - 0.36}]
            rect m1 [expr {$x - 1.305}] [expr {$rail_unit + 0.4}] [expr {$x + 1.305}] [expr {$y_unit - 4.9}]
            set chain {}
            continue
        }

        # Take an i1 unit to x1, whose cascodes sit in one bank, and keep the input for its cascode
        if {$kind in {i1 in}} {
            set name [expr {$kind eq "i1" ? "XPm1_[incr drawn(i1)]" : "XPmin"}]
            set unit [mos $name unit_p $x $y_unit]
            foreach strip [dict get $unit strips] role {source drain source} {
                if {$role eq "source"} {to_rail $unit $strip [expr {$rail_unit + 0.4}]}
            }
            set y [strip_via $unit $x]
            set chain {}
            if {$kind eq "in"} {
                set y_in $y
                continue
            }
            rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track(x1)
            lappend taps(x1) $x
            continue
        }

        # Chain a string unit: unit 1 takes vdd, unit 4 gives the branch output
        # Sources face the row end, so the strips that meet inside a string stand side by side.
        set branch [string range $kind 0 1]
        set k [string index $kind 2]
        set s [expr {([incr drawn($branch)] + 3) / 4}]
        set key [dict get {id unit_pd ib unit_pb} $branch]
        set w [dict get [lindex $geometry($key) 1] w]
        set unit [mos [dict get {id XPmd ib XPmb} $branch]${s}_$k $key $x [expr {$y_unit + 5.0 - $w / 2.0}]]
        lassign [dict get $unit strips] left right
        lassign [expr {$c < $centre ? [list $left $right] : [list $right $left]}] source drain
        if {$chain eq "$branch$s"} {bridge $previous_right $left $unit}
        set chain $branch$s
        set previous_right $right
        if {$k == 1} {to_rail $unit $source [expr {$rail_unit + 0.4}]}
        if {$k < 4} continue
        set net [dict get {id xd ib ib} $branch]
        hop $drain [strip_via $unit $drain] [expr {$track(x1) - 0.65}] $track($net) $track($net)
        lappend taps($net) $drain
    }

    # Draw the cascodes over the centre
    # The id and input cascodes stand at the unit pitch over the input and the dummy left of it,
    # between dummy cascodes.
    set middle [col $centre]
    set c 0
    foreach {x kind} [list [col 0] dummy [expr {$middle - 2 * $pitch}] dummy [expr {$middle - $pitch}] id $middle in [expr {$middle + $pitch}] dummy $end dummy] {
        incr c
        if {$kind eq "dummy"} {
            mos mirror_dummy_cascode$c cascode_dummy [expr {$x + 0.255}] [expr {$y_cascode + 0.36}]
            rect m1 [expr {$x + 0.255 - 0.37}] [expr {$y_cascode + 4.0}] [expr {$x + 0.255 + 0.37}] [expr {$rail_cascode - 0.4}]
            continue
        }
        set name [dict get {id XPcd in XPcin} $kind]
        set cascode [mos $name cascode [expr {$x + 0.255}] $y_cascode]
        set source [strip_via $cascode $x]
        if {$kind eq "in"} {
            hop $x $y_in [expr {$track(x1) - 0.65}] [expr {$track(xd) + 0.65}] $source
        } else {
            rect m2 [expr {$x - 0.13}] $track(xd) [expr {$x + 0.13}] $source
            lappend taps(xd) $x
        }
        set out [dict get {id vbn in iref} $kind]
        set drain [expr {$x + 0.51}]
        set y_out [expr {[dict get $cascode d2] - 0.3}]
        v1 $drain $y_out
        drop $out $drain $y_out
    }

    # Draw the i1 cascode bank
    # The 17 cascodes are one device of shared stripes beside the end dummy, which halves
    # their drain junction and keeps the i1 trunk short. Sources run down to x1, drains up to i1.
    set bank_right [expr {$end - 1.0}]
    set bank_x [expr {$bank_right - 8.5 * 0.51}]
    set bank [mos XPc1 cascode_bank $bank_x $y_cascode]
    set role x1
    foreach strip [dict get $bank strips] {
        if {$role eq "x1"} {
            set source [strip_via $bank $strip]
            rect m2 [expr {$strip - 0.13}] $track(x1) [expr {$strip + 0.13}] $source
            lappend taps(x1) $strip
            set role i1
        } else {
            set y_out [expr {[dict get $bank d2] - 0.3}]
            v1 $strip $y_out
            rect m2 [expr {$strip - 0.07}] $y_out [expr {$strip + 0.07}] $track(i1)
            v2 $strip $track(i1)
            lappend taps(i1) $strip
            set role x1
        }
    }

    # Join the bank's top gate contacts to vc
    # Below L = 0.26 um the generator puts every other gate contact on top, so the bank has a second gate bar.
    set bank_left [lindex [dict get $bank strips] 0]
    set gate_top [expr {$y_cascode + 4.32}]
    rect m1 [expr {$bank_left - 0.63}] [expr {$gate_top - 0.115}] [expr {[lindex [dict get $bank gates] end-1] + 0.145}] [expr {$gate_top + 0.115}]
    v1 [expr {$bank_left - 0.5}] $gate_top
    drop vc [expr {$bank_left - 0.5}] $gate_top

    # Put a dummy cascode left of the bank
    set x [expr {$bank_x - 8.5 * 0.51 - 1.0 - 0.51}]
    mos mirror_dummy_cascode_bank cascode_dummy [expr {$x + 0.255}] [expr {$y_cascode + 0.36}]
    rect m1 [expr {$x + 0.255 - 0.37}] [expr {$y_cascode + 4.0}] [expr {$x + 0.255 + 0.37}] [expr {$rail_cascode - 0.4}]

    # Join the unit and cascode gates
    # Contacts on both sides centre the bank's diffusion, so the cascode bar steps down 0.18 um across it.
    set pad_unit [expr {$y_unit + 4.82 + 0.205}]
    rect m1 [expr {[col 0] - 3.7}] $pad_unit [expr {[col [expr {$last - 1}]] + 1.025}] [expr {$pad_unit + 0.375}]
    set pad_cascode [expr {$y_cascode - 3.82 - 0.205}]
    set gate_bottom [expr {$y_cascode - 4.32}]
    rect m1 [expr {[col [expr {$centre - 1}]] + 0.1}] [expr {$pad_cascode - 0.375}] [expr {$bank_left - 0.4}] $pad_cascode
    rect m1 [expr {$bank_left - 0.4}] [expr {$gate_bottom - 0.115}] [expr {$bank_right + 0.4}] [expr {$gate_bottom + 0.115}]
    rect m1 [expr {$bank_right + 0.4}] [expr {$pad_cascode - 0.375}] [expr {$end + 3.8}] $pad_cascode

    # Draw the PMOS well and rails
    # A second unit rail runs 2 um above the units, because the top of a string unit is more
    # than 15 um from the rail below it (LU.3).
    set rail_over [expr {$top + 2.0}]
    rect nwell [expr {[col 0] - 2.6}] [expr {$rail_unit - 0.6}] [expr {$end + 2.8}] [expr {$rail_cascode + 0.6}]
    foreach y [list $rail_unit $rail_over $rail_cascode] {
        rail n [expr {[col 0] - 2.4}] [expr {$end + 2.6}] $y
    }
    rect m1 [expr {$end + 2.6}] [expr {$rail_cascode - 0.4}] [expr {$end + 4.9}] [expr {$rail_cascode + 0.4}]

    # Strap the PMOS rails to vdd on metal3, over the x1 track
    set strap [expr {$end + 1.9}]
    rect m3 [expr {$strap - 0.2}] $rail_unit [expr {$strap + 0.2}] $rail_cascode
    foreach y [list $rail_unit $rail_over $rail_cascode] {
        v1 $strap $y 0.4 0.4
        v2 $strap $y
    }
    v1 [expr {$end + 4.6}] $rail_cascode 0.32 0.32
    drop vdd [expr {$end + 4.6}] $rail_cascode

    # Take iref and vc to their tracks
    set x [expr {[col 0] - 3.5}]
    v1 $x [expr {$pad_unit + 0.19}]
    rect m2 [expr {$x - 0.1}] [expr {$pad_unit + 0.19}] [expr {$x + 0.1}] $track(iref)
    v2 $x $track(iref)
    lappend taps(iref) $x
    v1 [expr {$end + 3.6}] [expr {$pad_cascode - 0.19}]
    drop vc [expr {$end + 3.6}] [expr {$pad_cascode - 0.19}]

    # Order the NMOS sources
    # Outwards on each side come a group of 2 stage-1 and 3 stage-2 units, a diode string, the
    # group twice, a diode string and the group once more, mirrored about the row centre.
    # Each diode string has its diode unit 4 inside and its vss unit 1 outside.
    set group {s1 s1 s2 s2 s2}
    set side [list {*}$group nd4 nd3 nd2 nd1 {*}$group {*}$group nd4 nd3 nd2 nd1 {*}$group]
    set sources [list dummy {*}[lreverse $side] {*}$side dummy]
    set last_n [expr {[llength $sources] - 1}]
    proc source_col {c} {expr {$::x0 + $::pitch * $c}}
    set right [expr {[source_col $last_n] + 3.0}]

    # Draw the NMOS sources
    # Every sink has its source on the left strip, so current runs one way through them. Diode
    # units face the row end with their sources instead, mirrored like the strings of the PMOS
    # row, so that the strips that meet inside a string stand side by side.
    puts "foretune_mirror: drawing 56 NMOS source units in one row"
    array set counts {s1 0 s2 0 nd 0}
    set chain {}
    for {set c 0} {$c <= $last_n} {incr c} {
        set kind [lindex $sources $c]
        set x [source_col $c]
        if {$kind eq "dummy"} {
            set dummy [mos mirror_dummy_source$c unit_n_dummy $x [expr {$y_source - 0.31}]]
            lassign [dict get $dummy strips] left right_strip
            rect m1 [expr {$left - 0.115}] [expr {$rail_n + 0.4}] [expr {$right_strip + 0.115}] [expr {[dict get $dummy d1] + 0.355}]
            continue
        }

        # Chain a diode unit: unit 1 takes vss, unit 4 is the diode on vbn
        if {[string match nd* $kind]} {
            set k [string index $kind 2]
            set s [expr {([incr counts(nd)] + 3) / 4}]
            set unit [mos XNd${s}_$k unit_n $x $y_source]
            lassign [dict get $unit strips] left right_strip
            lassign [expr {2 * $c < $last_n ? [list $left $right_strip] : [list $right_strip $left]}] source drain
            if {$chain eq "nd$s"} {bridge $previous_right $left $unit}
            set chain nd$s
            set previous_right $right_strip
            if {$k == 1} {to_rail $unit $source [expr {$rail_n + 0.4}]}
            if {$k == 4} {diode $unit $drain}
            continue
        }

        # Run a sink's left strip to the rail and the right one to its track
        set chain {}
        set unit [mos XN${kind}_$counts($kind) unit_n $x $y_source]
        incr counts($kind)
        lassign [dict get $unit strips] source drain
        to_rail $unit $source [expr {$rail_n + 0.4}]
        set y [strip_via $unit $drain]
        if {$kind eq "s2"} {
            rect m2 [expr {$drain - 0.13}] $y [expr {$drain + 0.13}] $track(s2)
        } else {
            hop $drain $y [expr {$track(s2) - 0.65}] $track(s1) $track(s1)
        }
    }

    # Join the gates, run s1 and s2
    set pad_source [expr {$y_source + 5.005}]
    rect m1 -3.2 $pad_source [expr {[source_col [expr {$last_n - 1}]] + 1.125}] [expr {$pad_source + 0.395}]
    foreach net {s1 s2} {
        rect m2 -0.5 [expr {$track($net) - 0.25}] [expr {[source_col [expr {$last_n - 1}]] + 0.9}] [expr {$track($net) + 0.25}]
        v2 -0.2 $track($net)
        rect m3 -0.45 [expr {$track($net) - 0.25}] 0.05 [expr {$track($net) + 0.25}]
    }
    rail p -0.5 $right $rail_n

    # Bring vbn down to the source gates
    v3 -3.0 $track(vbn)
    lappend taps(vbn) -3.2
    set y [expr {$pad_source + 0.195}]
    rect m4 -3.25 $y -2.75 $track(vbn)
    v3 -3.0 $y
    v2 -3.0 $y
    rect m3 -3.25 [expr {$y - 0.25}] -2.75 [expr {$y + 0.25}]
    v1 -3.0 $y 0.32 0.32

    # Draw the vbn boost switch
    # XNbst sits at the PMOS row end, beside the cascode bank, and takes the i1 units'
    # current from x1, so that none of its junction lands on i1.
    puts "foretune_mirror: drawing the bias, park and boost devices"
    proc n_at {name key x} {
        lassign $::geometry($key) type args
        mos $name $key $x [expr {$::foot + [dict get $args w] / 2.0 + 0.155}]
    }
    proc switch_at {name key x left right} {
        set dev [n_at $name $key $x]
        lassign [dict get $dev strips] left_x right_x
        drop $left $left_x [strip_via $dev $left_x]
        drop $right $right_x [strip_via $dev $right_x]
        drop bst [expr {$x + 0.75}] [gate_via $dev [expr {$x + 0.75}]]
    }
    set rail_boost 22.0
    set foot [expr {$rail_boost + 1.0}]
    switch_at XNbst boost [expr {$end + 7.1}] vbn x1
    rail p [expr {$end + 6.1}] [expr {$end + 10.0}] $rail_boost
    rect m1 [expr {$end + 10.0}] [expr {$rail_boost - 0.24}] $right [expr {$rail_boost + 0.24}]

    # Run x1, ib and xd between the rows
    # ib ends at its outermost string, short of the cascode bank, and has its pin there.
    foreach net {x1 ib xd} {
        set ends [lsort -real $taps($net)]
        rect m2 [expr {[lindex $ends 0] - 0.25}] [expr {$track($net) - 0.25}] [expr {[lindex $ends end] + 0.25}] [expr {$track($net) + 0.25}]
    }

    # Draw the bias and boost NMOS
    # They stand on their own rail above the channel, and their stubs run down into it.
    set rail_misc 45.0
    set foot [expr {$rail_misc + 1.0}]
    set edge [expr {$rail_misc + 0.4}]

    # Draw Nk and Ns
    set dev [n_at XNk unit_n 85.5]
    lassign [dict get $dev strips] source drain
    to_rail $dev $source $edge
    diode $dev $drain
    bar $dev
    drop nk $drain [gate_via $dev $drain]
    set dev [n_at XNs unit_n 89.5]
    lassign [dict get $dev strips] source drain
    to_rail $dev $source $edge
    drop vc $drain [strip_via $dev $drain]
    bar $dev
    drop nk 89.5 [gate_via $dev 89.5]

    # Draw the park and sink devices
    foreach {name key x drain gate} {
        XNkpark park_n 92.5 nk enb
        XNbpark park_n 94.5 vbn enb
        XNbs sink_rep 97.0 rep bst
        XNbc sink_repc 99.5 repc bst
    } {
        set dev [n_at $name $key $x]
        lassign [dict get $dev strips] source_x drain_x
        to_rail $dev $source_x $edge
        drop $drain $drain_x [strip_via $dev $drain_x]
        set gate_x [expr {$key eq "park_n" ? $x - 0.5 : $x - 0.3}]
        drop $gate $gate_x [gate_via $dev $gate_x]
    }

    # Draw the boost switches
    switch_at XNsw switch_iref 102.0 iref rep
    switch_at XNsc switch 104.0 vc repc
    rail p 79.5 108.6 $rail_misc
    rect m1 108.6 [expr {$rail_misc - 0.24}] $right [expr {$rail_misc + 0.24}]

    # Place the standard cells
    set x 109.0
    foreach {name cell pins} {
        mirror_tap_left tapvpwrvgnd_1 {}
        Xinven inv_1 {en 0.485 1.2 enb 0.935 1.2}
        Xbufen inv_1 {enb 0.485 1.2 enk 0.935 1.2}
        Xtdi inv_1 {td 0.485 1.2 tdb 0.935 1.2}
        Xbsn nand2_1 {tdb 0.26 1.2 bstb 0.7 1.9 en 1.105 1.2}
        Xbsi inv_2 {bstb 0.27 1.2 bst 0.73 1.2}
        mirror_tap_right tapvpwrvgnd_1 {}
    } {
        put $name sky130_fd_sc_hd__$cell $x $rail_misc
        foreach {net px py} $pins {
            cell_pin [expr {$x + $px}] [expr {$rail_misc + $py}]
            drop $net [expr {$x + $px}] [expr {$rail_misc + $py}]
        }
        set x [expr {$x + ($cell eq "tapvpwrvgnd_1" ? 0.46 : 1.38)}]
    }

    # Feed the cells' supply
    set top [expr {$rail_misc + 2.72}]
    rect m1 $x [expr {$top - 0.24}] [expr {$x + 1.1}] [expr {$top + 0.24}]
    v1 [expr {$x + 0.8}] $top 0.32 0.32
    drop vdd [expr {$x + 0.8}] $top

    # Draw the replica diodes
    # They sit in their own well left of Ccas, the only place with room for 32 um fingers.
    set rail_top 68.6
    set head [expr {$rail_top - 1.2}]
    set edge [expr {$rail_top - 0.4}]
    proc p_at {name key x} {
        lassign $::geometry($key) type args
        mos $name $key $x [expr {$::head - [dict get $args w] / 2.0 - 0.18}]
    }
    foreach {name key x net} {XPr replica 31.24 rep XPrc replica_vc 43.0 repc} {
        set dev [p_at $name $key $x]
        set role source
        foreach strip [dict get $dev strips] {
            if {$role eq "source"} {to_rail $dev $strip $edge} else {diode $dev $strip}
            set role [expr {$role eq "source" ? "drain" : "source"}]
        }
        bar $dev
        set via_x [lindex [dict get $dev strips] [expr {$key eq "replica" ? 13 : 1}]]
        drop $net $via_x [gate_via $dev $via_x]
    }

    # Draw the replica well and rail
    # Taps run down both sides, because the far end of a finger is otherwise more than 15 um from one (LU.3).
    rect nwell 20.3 34.6 45.4 [expr {$rail_top + 0.6}]
    foreach x {20.9 44.6} {
        rect nsd [expr {$x - 0.2}] 35.2 [expr {$x + 0.2}] $rail_top
        rect li [expr {$x - 0.085}] 35.3 [expr {$x + 0.085}] $rail_top
        lappend cuts [list nsc [expr {$x - 0.085}] 35.4 [expr {$x + 0.085}] [expr {$rail_top - 0.3}]]
    }
    rail n 20.3 45.4 $rail_top
    v1 44.6 $rail_top 0.32 0.32
    drop vdd 44.6 $rail_top

    # Draw the bias and boost PMOS
    # Their well stands right of the pulse resistor, clear of the cells.
    set rail_top 61.2
    set head [expr {$rail_top - 1.2}]
    set edge [expr {$rail_top - 0.4}]
    set well_left 150.0

    # Draw Pk and Pv
    set dev [p_at XPk half_p 161.9]
    lassign [dict get $dev strips] source drain
    to_rail $dev $source $edge
    drop nk $drain [strip_via $dev $drain]
    bar $dev
    drop iref 161.3 [gate_via $dev 161.3]
    set dev [p_at XPv vc_diode 165.9]
    lassign [dict get $dev strips] source drain
    to_rail $dev $source $edge
    diode $dev $drain
    bar $dev
    drop vc $drain [gate_via $dev $drain]

    # Draw the park devices
    foreach {name x drain gate} {
        XPrpark 151.4 rep bst
        XPrcpark 153.4 repc bst
        XPpark 168.9 iref en
        XPvpark 170.9 vc en
    } {
        set dev [p_at $name park_p $x]
        lassign [dict get $dev strips] source_x drain_x
        to_rail $dev $source_x $edge
        drop $drain $drain_x [strip_via $dev $drain_x]
        drop $gate [expr {$x - 0.5}] [gate_via $dev [expr {$x - 0.5}]]
    }

    # Draw the PMOS well and rail
    rect nwell $well_left 43.2 173.2 [expr {$rail_top + 0.6}]
    rail n $well_left 173.2 $rail_top
    v1 172.4 $rail_top 0.32 0.32
    drop vdd 172.4 $rail_top

    # Place the vc capacitor
    # The generator centres the plate on the origin and the cap layer 0.73 um left of it, and its abutment
    # box leaves out the plate's right rim. A via2 must stay 0.1 um from the cap layer (capm.8).
    puts "foretune_mirror: placing the capacitors and the pulse resistor"
    set cap_x 61.0
    set cap_y 57.2
    put XCcas $proto(cap_vc) $cap_x $cap_y
    set plate_x [expr {$cap_x - 0.73}]
    v3 $plate_x $track(vc)
    lappend taps(vc) $plate_x
    rect m4 [expr {$plate_x - 0.5}] $track(vc) [expr {$plate_x + 0.5}] [expr {$cap_y - 11.0}]
    set tie [expr {$plate_x + 12.0 + 0.5}]
    rect m1 [expr {$tie - 0.2}] [expr {$rail_top - 0.4}] $well_left [expr {$rail_top + 0.4}]
    v1 $tie $rail_top 0.32 0.32
    v2 $tie $rail_top

    # Place the pulse capacitor
    # Its bottom plate and every vss rail meet on a strap down the right edge.
    set cap_x 185.0
    set cap_y 54.0
    put XCd $proto(cap_td) $cap_x $cap_y
    set plate_x [expr {$cap_x - 0.73}]
    v3 $plate_x $track(td)
    lappend taps(td) $plate_x
    rect m4 [expr {$plate_x - 0.5}] $track(td) [expr {$plate_x + 0.5}] [expr {$cap_y - 7.0}]
    set strap [expr {$right - 0.3}]
    rect m3 [expr {$cap_x + 8.93}] [expr {$cap_y - 0.4}] $right [expr {$cap_y + 0.4}]
    rect m2 [expr {$strap - 0.3}] $rail_n [expr {$strap + 0.3}] $cap_y
    foreach y [list $rail_n $rail_boost $rail_misc] {v1 $strap $y 0.4 0.4}
    v2 $strap $cap_y

    # Lay the pulse resistor
    put XRd $proto(res_td) 113.0 64.5 90
    v1 82.0 64.5 0.32 0.26
    drop enk 82.0 64.5
    v1 144.0 64.5 0.32 0.26
    drop td 144.0 64.5

    # Draw the channel tracks
    foreach net $tracks {
        set ends [lsort -real $taps($net)]
        rect m3 [expr {[lindex $ends 0] - 0.25}] [expr {$track($net) - 0.25}] [expr {[lindex $ends end] + 0.25}] [expr {$track($net) + 0.25}]
    }

    # Cut the queued contacts
    foreach item $cuts {rect {*}$item}

    # Label the ports in order
    pin vdd 1 metal1 [expr {[col 0] - 2.0}] $rail_unit
    pin vss 2 metal1 0.5 $rail_n
    pin en 3 metal3 [expr {[lindex [lsort -real $taps(en)] 0]}] $track(en)
    pin iref 4 metal3 -1.2 $track(iref)
    pin i1 5 metal3 [expr {[lindex [lsort -real $taps(i1)] 0]}] $track(i1)
    pin ib 6 metal3 [lindex [lsort -real $taps(ib)] end] $track(ib)
    pin s1 7 metal3 -0.2 $track(s1)
    pin s2 8 metal3 -0.2 $track(s2)
    pin vbn 9 metal3 -2.6 $track(vbn)

    # Save the cells and a GDS copy
    select top cell
    save foretune_mirror
    writeall force foretune_mirror {*}[lmap key [array names proto] {set proto($key)}]
    gds write foretune_mirror.gds
    puts "foretune_mirror: wrote [pwd]/foretune_mirror.mag"
} message]} {
    puts stderr "foretune_mirror: $message"
    exit 1
}
quit -noprompt
