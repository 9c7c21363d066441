# input pair fingers of 1 um; their ratio sets the deadzone threshold
set plus_fingers 3
set minus_fingers 13

set out_dir build/layout
file mkdir $out_dir
file delete -force $out_dir/dzcomp.mag
load dzcomp -silent
source layout/draw.tcl

# the first gate of net in a pair row, up to first metal; a short gate has no
# room beside its drains, so its upper strap is led out past the left end
proc gate_contact {net} {
    set names [lmap spec $::row_spec {lindex $spec 0}]
    set index [expr {[lsearch -exact [lrange $names 1 end] $net] + 1}]
    set x [lindex $::row_gate $index]
    set y [lindex $::pad_y [expr {[lindex $::row_spec $index 1] eq "t"}]]
    if {$::length < 1} {
        set x [expr {$::row_left - 0.6}]
        rect li $x [expr {$y - 0.085}] [lindex $::row_gate $index] [expr {$y + 0.085}]
    }
    cut mcon $x $y
    return [list $x $y]
}

# drains are shared by two fingers of one device; an odd device keeps its
# single finger beside a break in the middle, so each row ends on its source
# and no dummy loads a drain; device a sits compact about the centre, which
# keeps the first-stage node short
proc finger_order {count_a count_b} {
    set singles {}
    if {$count_a % 2} {lappend singles a}
    if {$count_b % 2} {lappend singles b}
    switch [llength $singles] {
        0 {set sides {{{} {}}}}
        1 {set sides [list [list $singles {}] [list {} $singles]]}
        2 {set sides {{a b} {b a}}}
    }
    set pairs_a [expr {$count_a / 2}]
    set slots [expr {$pairs_a + $count_b / 2}]
    set cuts [expr {[llength $singles] ? $slots : 0}]
    set best {}
    set best_cost 1e9
    for {set mask 0} {$mask < (1 << $slots)} {incr mask} {
        set pairs {}
        for {set slot 0} {$slot < $slots} {incr slot} {
            lappend pairs [expr {($mask >> $slot) & 1 ? "a" : "b"}]
        }
        if {[llength [lsearch -all $pairs a]] != $pairs_a} continue
        for {set cut 0} {$cut <= $cuts} {incr cut} {
            foreach side $sides {
                lassign $side left right
                set islands {}
                set owners {}
                set regions s
                foreach owner [lrange $pairs 0 [expr {$cut - 1}]] {
                    lappend regions $owner s
                    lappend owners $owner $owner
                }
                if {[llength $singles]} {
                    lappend regions {*}$left
                    lappend owners {*}$left
                    lappend islands $regions
                    set regions [concat $right s]
                    lappend owners {*}$right
                }
                foreach owner [lrange $pairs $cut end] {
                    lappend regions $owner s
                    lappend owners $owner $owner
                }
                lappend islands $regions
                foreach device {a b} {
                    set places [lsearch -all $owners $device]
                    set mean [expr {[tcl::mathop::+ {*}$places] / double([llength $places])}]
                    set spread 0.0
                    foreach place $places {
                        set spread [expr {$spread + ($place - $mean) ** 2}]
                    }
                    set centroid($device) $mean
                    set variance($device) [expr {$spread / [llength $places]}]
                }
                set cost [expr {100 * abs($centroid(a) - $centroid(b)) + $variance(a)}]
                if {$cost < $best_cost} {
                    set best_cost $cost
                    set best $islands
                }
            }
        }
    }
    return $best
}

# fingers of two devices on one source, islands of s, a and b regions, with
# a dummy at each end whose gate, source and drain share the net of the end
# region; drains rise to the strap at their level above the upper contacts
# and sources fall to source_y
proc pair_row {device x0 w l islands nets levels source_y source_via} {
    lassign $nets source drain(a) drain(b) gate(a) gate(b)
    lassign $levels level(a) level(b)
    set net(s) $source
    set net(a) $drain(a)
    set net(b) $drain(b)
    set side(a) t
    set side(b) [expr {$gate(a) eq $gate(b) ? "t" : "b"}]
    lset islands 0 [linsert [lindex $islands 0] 0 [lindex $islands 0 0]]
    lset islands end [concat [lindex $islands end] [lindex $islands end end]]
    set ::row_region {}
    set ::row_gate {}
    set ::row_spec {}
    set ::row_net {}
    set x $x0
    set final [expr {[llength $islands] - 1}]
    foreach regions $islands island [lsearch -all $islands *] {
        set nets {}
        foreach region $regions {
            lappend nets $net($region)
        }
        set gates {}
        set last [expr {[llength $regions] - 2}]
        for {set index 0} {$index <= $last} {incr index} {
            set left [lindex $regions $index]
            set right [lindex $regions [expr {$index + 1}]]
            set dummy [expr {($index == 0 && $island == 0) || ($index == $last && $island == $final)}]
            if {$dummy} {
                lappend gates [list $net($left) b]
            } else {
                set owner [expr {$left eq "s" ? $right : $left}]
                lappend gates [list $gate($owner) $side($owner)]
            }
        }
        fingers $device $x $w $l $gates $nets
        if {$island == 0} {gate_to_region 0 0}
        if {$island == $final} {gate_to_region end end}
        lappend ::row_region {*}$::region
        lappend ::row_gate {*}$::gate
        lappend ::row_spec {*}$gates
        lappend ::row_net {*}$regions
        set x [expr {$::strip_right + 0.27}]
    }

    # gate straps
    foreach device {a b} {
        set y [lindex $::pad_y [expr {$side($device) eq "t"}]]
        set centers {}
        foreach spec [lrange $::row_spec 1 end-1] center [lrange $::row_gate 1 end-1] {
            if {[lindex $spec 0] eq $gate($device)} {lappend centers $center}
        }
        set low [tcl::mathfunc::min {*}$centers]
        set high [tcl::mathfunc::max {*}$centers]
        rect li [expr {$low - 0.165}] [expr {$y - 0.085}] [expr {$high + 0.165}] [expr {$y + 0.085}]
    }

    # drains and sources
    set top [lindex $::pad_y 1]
    foreach region $::row_net x $::row_region {
        if {$region eq "s"} {
            column $x 0 $source_y
            if {$source_via} {
                cut via1 $x $source_y
                lappend ::vias($net(s)) [expr {$::origin_x + $x}]
            }
        } else {
            set y [expr {$top + 0.6 * $level($region)}]
            column $x $w $y
            cut via1 $x $y
            lappend ::vias($net($region)) [expr {$::origin_x + $x}]
        }
    }
    set ::row_left $x0
    set ::row_right $::strip_right
    set ::length $l
}

# second metal over the span of the vias of net at y
proc strap {net y {extend {}}} {
    set xs [concat $::vias($net) $extend]
    track [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y
}

# vias of one net on one strap that come too close for first metal, or for
# their cuts, are joined
proc join_vias {net y} {
    set xs [lsort -real $::vias($net)]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.5} {
            rect m1 [expr {$a - 0.18}] [expr {$y - 0.13}] [expr {$b + 0.18}] [expr {$y + 0.13}]
        }
        if {$b - $a < 0.35} {
            rect via1 [expr {$a - 0.13}] [expr {$y - 0.13}] [expr {$b + 0.13}] [expr {$y + 0.13}]
        }
    }
}

# floorplan
set vss_y 0.3
set bias_base 1.3
set bias_strap [expr {$bias_base + 0.5 + 0.275 + 0.6}]
set tail_strap [expr {$bias_strap + 0.6}]
set pair_base [expr {$tail_strap + 0.875}]
set first_strap [expr {$pair_base + 1.0 + 0.275 + 0.6}]
set mirror_strap [expr {$first_strap + 1.2}]
set stage_base [expr {$mirror_strap + 1.3}]
set stage_vss_y [expr {$mirror_strap + 3.9}]
set load_base [expr {$mirror_strap + 3.52}]
set vin_y [expr {$load_base + 1.28}]

# bias mirror; Mtail is 4.5 times Mbias, so both are drawn in 0.5 um fingers
frame 0 $bias_base
pair_row n 1.0 0.5 4 [finger_order 2 9] {vss bias tail bias bias} {1 2} [expr {$vss_y - $bias_base}] 0
set bias_right $row_right
lassign [gate_contact bias] x y
column $x $y [expr {$y + 0.6}]
cut via1 $x [expr {$y + 0.6}]
lappend vias(bias) $x

# input pair
set pair_order [finger_order $plus_fingers $minus_fingers]
set pair_width [expr {($plus_fingers + $minus_fingers + 2) * 2.29 + 0.29 + ([llength $pair_order] - 1) * 0.27}]
set pair_left [expr {round((1.0 + $bias_right - $pair_width) / 2 / 0.005) * 0.005}]
frame 0 $pair_base
pair_row n $pair_left 1.0 2 $pair_order {tail first mirror inp inn} {1 3} -0.875 1
foreach net {inp inn} {
    lassign [gate_contact $net] x y
    cut via1 $x $y
    track 0 $x $y
    pin $net m2 0 [expr {$y - 0.18}] 0.3 [expr {$y + 0.18}]
}

# the load and the second stage drop onto the first strap where no minus drain
# rises past it: over a plus drain or a source
set centre [expr {($pair_left + $row_right) / 2}]
set landings $vias(first)
foreach region $row_net x $row_region {
    if {$region eq "s"} {lappend landings $x}
}
set load_x [lindex $vias(first) 0]
foreach x $vias(first) {
    if {abs($x - $centre) < abs($load_x - $centre)} {set load_x $x}
}
set stage_x -1e9
foreach x $landings {
    if {$x <= $load_x - 4.8 && $x > $stage_x} {set stage_x $x}
}
if {$stage_x < $pair_left} {
    error "no place on the first strap for the second stage left of the load"
}
lappend vias(first) $stage_x

# mirror load, Mdiode at the ends and Mload in the middle over a plus drain,
# so that the drain of Mload falls straight to the first strap
set load_left [expr {$load_x - 3 * 0.79 - 0.145}]
frame 0 $load_base -1
pair_row p $load_left 2.0 0.5 {{a s b s a}} {vin mirror first mirror mirror} {2 4} [expr {$load_base - $vin_y}] 0
set load_right $row_right
lassign [gate_contact mirror] x y
set level [expr {[lindex $pad_y 1] + 1.2}]
column $x $y $level
cut via1 $x $level
lappend vias(mirror) $x

frame 0 0
strap bias $bias_strap 0.2
strap tail $tail_strap
strap first $first_strap
strap mirror $mirror_strap
join_vias tail $tail_strap
join_vias first $first_strap
join_vias mirror $mirror_strap
pin bias m2 0 [expr {$bias_strap - 0.18}] 0.3 [expr {$bias_strap + 0.18}]

# second stage beside the load: Mup and Mdown share one poly gate,
# whose contact falls straight to the first strap
frame 0 $stage_base
fingers nlvt [expr {$stage_x - 0.365}] 0.42 0.15 {{first b}} {second foot}
lassign $region down_second down_foot
cut mcon $stage_x [lindex $pad_y 0]
column $stage_x [lindex $pad_y 0] [local $first_strap]
cut via1 $stage_x [local $first_strap]
fingers n [expr {$stage_x + 0.635}] 2.0 0.15 {{foot b}} {foot vss}
gate_to_region 0 0
rect m1 [expr {$down_foot - 0.115}] 0.05 [expr {[lindex $region 0] + 0.115}] 0.37
column [lindex $region 1] 2.0 [local $stage_vss_y]
set up_left [expr {$stage_x - 1.795}]
fingers p $up_left 0.42 0.25 {{first -}} {vin second}
lassign $region up_vin up_second
rect poly [expr {[lindex $gate 0] - 0.125}] -0.44 $stage_x -0.11
rect poly [expr {[lindex $gate 0] - 0.125}] -0.11 [expr {[lindex $gate 0] + 0.125}] 0
column $up_vin 0 [local $vin_y]
rect m1 [expr {$up_second - 0.115}] 0.05 [expr {$down_second + 0.115}] 0.37
set second_x [expr {($up_second + $down_second) / 2}]
cut via1 $second_x 0.21
cut via2 $second_x 0.21
set second_y [expr {$stage_base + 0.21}]

# its ground, led round the left edge to the lower rail
frame 0 0
tap p [expr {$stage_x + 0.4}] [expr {$stage_x + 1.6}] $stage_vss_y
cut via1 [expr {$stage_x + 0.7}] $stage_vss_y
track 0.2 [expr {$stage_x + 0.9}] $stage_vss_y
cut via1 0.4 $stage_vss_y
column 0.4 $vss_y $stage_vss_y

# trigger and output in the manner of a standard cell, pmos on the supply
# rail and nmos under the upper ground rail, their gates joined by poly across
# the gap, so that trigger and out stay a few microns long; the gap holds, from
# the bottom, pmid in li, the second poly bar, the trigger poly bars under the
# trigger li, and nmid in li
set x [expr {$second_x - 0.365}]
set p_base [expr {$vin_y + 0.6}]
set n_base [expr {$p_base + 2.45}]
set top_vss_y [expr {$n_base + 0.42 + 0.6}]
foreach {net level} {pmid 1.12 second 1.46 trigger 1.8 nmid 2.14} {
    set gap($net) [expr {$p_base + $level}]
}

frame 0 $p_base
fingers p $x 0.84 {0.25 0.15} {{second -} {second -}} {vin pmid trigger}
lassign $region p_vin p_pmid p_trigger
set second_gates $gate
fingers p [expr {$x + 1.6}] 0.42 0.15 {{trigger -}} {pmid vss}
lassign $region feedback_pmid feedback_vss
set feedback_gate $gate
fingers p [expr {$x + 2.89}] 0.84 0.25 {{trigger -}} {vin out}
lassign $region out_vin p_out
set out_gate $gate
frame 0 [expr {$n_base + 0.42}] -1
fingers n $x 0.42 0.15 {{second -} {second -}} {vss nmid trigger}
lassign $region n_vss n_nmid n_trigger
lappend second_gates {*}$gate
fingers n [expr {$x + 2.45}] 0.42 0.15 {{trigger -}} {nmid vin}
lassign $region feedback_nmid feedback_vin
lappend feedback_gate {*}$gate
fingers n [expr {$x + 3.5}] 0.42 0.15 {{trigger -}} {vss out}
lassign $region out_vss n_out
lappend out_gate {*}$gate

# poly bars, each under its gate contact
frame 0 0
set p_top [expr {$p_base + 0.84}]
set second_contact [expr {$x + 0.365}]
foreach {centers sides y contact_x} [list $second_gates {p p n n} $gap(second) $second_contact \
        $feedback_gate {p n} $gap(trigger) [expr {$x + 2.39}] $out_gate {p n} $gap(trigger) [expr {$x + 3.56}]] {
    foreach center $centers side $sides {
        set edge [expr {$side eq "p" ? $p_base + 0.4 : $n_base}]
        rect poly [expr {$center - 0.075}] $edge [expr {$center + 0.075}] $y
    }
    set left [expr {min([tcl::mathfunc::min {*}$centers] - 0.075, $contact_x - 0.165)}]
    set right [expr {max([tcl::mathfunc::max {*}$centers] + 0.075, $contact_x + 0.165)}]
    rect poly $left [expr {$y - 0.165}] $right [expr {$y + 0.165}]
    rect pc [expr {$contact_x - 0.085}] [expr {$y - 0.085}] [expr {$contact_x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$contact_x - 0.165}] [expr {$y - 0.085}] [expr {$contact_x + 0.165}] [expr {$y + 0.085}]
}

# second from the riser, trigger and out across the gap, pmid and nmid in li
cut mcon $second_contact $gap(second)
cut via1 $second_contact $gap(second)
cut via2 $second_contact $gap(second)
rect m3 [expr {$second_x - 0.15}] $second_y [expr {$second_x + 0.15}] $gap(second)
column $p_trigger $p_top [expr {$n_base + 0.42}]
cut mcon $p_trigger $gap(trigger)
rect li $p_trigger [expr {$gap(trigger) - 0.085}] [expr {$x + 3.56}] [expr {$gap(trigger) + 0.085}]
column $p_out $p_top $gap(second)
column $n_out $gap(second) $n_base
rect m1 [expr {$p_out - 0.115}] [expr {$gap(second) - 0.115}] [expr {$n_out + 0.115}] [expr {$gap(second) + 0.115}]
foreach {a b y edge_a edge_b} [list $p_pmid $feedback_pmid $gap(pmid) $p_top [expr {$p_base + 0.42}] \
        $n_nmid $feedback_nmid $gap(nmid) $n_base $n_base] {
    rect li [expr {$a - 0.085}] [expr {$y - 0.085}] [expr {$b + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$a - 0.085}] $edge_a [expr {$a + 0.085}] $y
    rect li [expr {$b - 0.085}] $edge_b [expr {$b + 0.085}] $y
}

# supplies
foreach column_x [list $p_vin $out_vin] {
    column $column_x $p_base $vin_y
}
column $feedback_vin $n_base $p_top
foreach column_x [list $n_vss $out_vss] {
    column $column_x [expr {$n_base + 0.42}] $top_vss_y
}
column $feedback_vss [expr {$p_base + 0.42}] $top_vss_y

# output, up to the top edge on second metal
set block_right [expr {$bias_right + 0.5}]
set block_top [expr {$top_vss_y + 0.5}]
cut via1 $n_out $gap(second)
rect m2 [expr {$n_out - 0.13}] $gap(second) [expr {$n_out + 0.13}] $block_top
pin out m2 [expr {$n_out - 0.13}] [expr {$block_top - 0.3}] [expr {$n_out + 0.13}] $block_top

# rails, wells and the tie between the two ground rails
tap p 0 $block_right $vss_y
tap n 0 $block_right $vin_y
tap p 0 $block_right $top_vss_y
rect nwell -0.2 [expr {$vin_y - 0.385}] [expr {$block_right + 0.2}] [expr {$vin_y + 0.6}]
rect nwell [expr {$x - 0.3}] $vin_y [expr {$x + 4.0}] [expr {$p_top + 0.18}]
rect nwell [expr {$load_left - 0.2}] [expr {$load_base - 2.18}] [expr {$load_right + 0.2}] $vin_y
rect nwell [expr {$up_left - 0.18}] [expr {$stage_base - 0.18}] [expr {$up_left + 1.01}] $vin_y
set tie [expr {$block_right - 0.3}]
foreach y [list $vss_y $top_vss_y] {
    cut via1 $tie $y
    cut via2 $tie $y
}
rect m3 [expr {$tie - 0.15}] $vss_y [expr {$tie + 0.15}] $top_vss_y
pin vss m1 0 [expr {$vss_y - 0.25}] 0.5 [expr {$vss_y + 0.25}]
pin vin m1 0 [expr {$vin_y - 0.25}] 0.5 [expr {$vin_y + 0.25}]

# saved from its folder, so that the cell keeps its bare name
cd $out_dir
save dzcomp
gds write dzcomp.gds
