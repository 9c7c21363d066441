set out_dir build/layout
file mkdir $out_dir
file delete -force $out_dir/iref.mag
load iref -silent
source layout/draw.tcl

# second-metal tracks, one for each net, upwards from y
proc channel {nets y} {
    set tracks {}
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + 0.6}]
    }
    return $tracks
}

# targets name a track's y or {rail y} for each net
proc above {net targets w} {
    expr {[local [lindex [dict get $targets $net] end]] > $w}
}

proc lead {x y net targets} {
    set target [dict get $targets $net]
    set end [local [lindex $target end]]
    column $x $y $end
    if {[lindex $target 0] ne "rail"} {
        cut via1 $x $end
        lappend ::vias($net,$target) [expr {$::origin_x + $x}]
    }
}

proc lead_regions {w nets targets} {
    foreach net $nets region $::region {
        lead $region [expr {[above $net $targets $w] ? $w : 0}] $net $targets
    }
}

# matched fingers of one gate in islands of region nets, with a dummy at each
# end whose gate, source and drain share the net of the end region
proc row {device x0 w l islands gate targets} {
    lset islands 0 [linsert [lindex $islands 0] 0 [lindex $islands 0 0]]
    lset islands end [concat [lindex $islands end] [lindex $islands end end]]
    set up [above $gate $targets $w]
    set side [expr {$up ? "t" : "b"}]
    set other [expr {$up ? "b" : "t"}]
    set final [expr {[llength $islands] - 1}]
    set centers {}
    set x $x0
    foreach nets $islands island [lsearch -all $islands *] {
        set gates {}
        set last [expr {[llength $nets] - 2}]
        for {set index 0} {$index <= $last} {incr index} {
            if {$island == 0 && $index == 0} {
                lappend gates [list [lindex $nets 0] $other]
            } elseif {$island == $final && $index == $last} {
                lappend gates [list [lindex $nets end] $other]
            } else {
                lappend gates [list $gate $side]
            }
        }
        fingers $device $x $w $l $gates $nets
        if {$island == 0} {gate_to_region 0 0 $other}
        if {$island == $final} {gate_to_region end end $other}
        foreach spec $gates center $::gate {
            if {$spec eq [list $gate $side]} {lappend centers $center}
        }
        lead_regions $w $nets $targets
        set x [expr {$::strip_right + 0.27}]
    }
    set y [lindex $::pad_y $up]
    rect li [expr {[lindex $centers 0] - 0.165}] [expr {$y - 0.085}] [expr {[lindex $centers end] + 0.165}] [expr {$y + 0.085}]
    cut mcon [lindex $centers 0] $y
    lead [lindex $centers 0] $y $gate $targets
    return [expr {$::strip_right + 0.6}]
}

# one device; a gate that is also a region net is tied to it below the strip,
# and a short gate is led out beside the strip on first metal
proc single {device x w l nets gate targets} {
    set region [lsearch -exact $nets $gate]
    if {$region >= 0} {
        fingers $device $x $w $l [list [list $gate b]] $nets
        gate_to_region 0 $region b
        lead_regions $w $nets $targets
        return [expr {$::strip_right + 0.6}]
    }
    set up [above $gate $targets $w]
    fingers $device $x $w $l [list [list $gate [expr {$up ? "t" : "b"}]]] $nets
    set y [lindex $::pad_y $up]
    set center [lindex $::gate 0]
    set column $center
    if {$l < 1} {
        set column [expr {$::strip_right + 0.4}]
        rect li [expr {$center - 0.165}] [expr {$y - 0.085}] [expr {$column + 0.165}] [expr {$y + 0.085}]
    }
    cut mcon $column $y
    lead $column $y $gate $targets
    lead_regions $w $nets $targets
    return [expr {max($column, $::strip_right) + 0.6}]
}

# vias of one net on one track that come too close for first metal are joined
proc join_vias {key y} {
    set xs [lsort -real $::vias($key)]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.5} {
            rect m1 [expr {$a - 0.18}] [expr {$y - 0.13}] [expr {$b + 0.18}] [expr {$y + 0.13}]
        }
    }
}

# floorplan, bottom to top: sinks on the ground rail, the self-cascode stacks,
# the weak inversion pair and the outputs under the supply rail, each pair of
# rows with a channel of tracks between them
set vss_y 0.3
set sink_base 1.3
set channel_d [channel {mirror_gate sink_gate scm_gate bias_array start hold} [expr {$sink_base + 4.0 + 0.9}]]
set stack_base [expr {[lindex $channel_d end] + 0.9}]
set well_tap_y [expr {$stack_base + 7.0}]
set channel_b [channel {vin scm_mid scm_gate} [expr {$well_tap_y + 0.6}]]
set pair_base [expr {[lindex $channel_b end] + 0.9}]
set channel_a [channel {mirror_gate sink_gate start hold bias_lo bias_latch bias_hi} [expr {$pair_base + 8.0 + 1.0}]]
set output_base [expr {[lindex $channel_a end] + 0.6 + 0.32 + 0.2 + 8.0}]
set vin_y [expr {$output_base + 0.95}]

# start capacitor over the sinks and stacks; the kit's generator draws about
# the origin, so it is drawn before anything else and moved into place
set cap_x 14.5
set cap_y 13.0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 24 l 24}]
box values -14um -14um 14um 14um
select area
move e [um $cap_x]
move n [um $cap_y]
select clear
property FIXED_BBOX {}

# sinks, one width, with MSINK2, the diode, between the other two
frame 0 $sink_base
set targets [dict merge $channel_d [list vss [list rail $vss_y]]]
set x [row n 1.0 2.0 8 {{vss mirror_gate} {vss sink_gate} {vss scm_gate}} sink_gate $targets]
set x [single n $x 2.24 8 {vss bias_array} sink_gate $targets]
set x [single n $x 4.0 0.5 {start vss} vss $targets]
set x [single n $x 1.0 4 {vss hold} start $targets]
set x [single n $x 2.0 0.5 {vss bias_array} hold $targets]

# self-cascode stacks: four rows T S S T, the triode stack in the outer rows
# and the saturated stack in the inner ones, each folded after its fourth
# device; every finger lies over its partner in the other stack and one poly
# line makes the gates of each column
set stack_x 3.0
set rows {
    0.0 {vin - - - triode_fold}
    1.8 {scm_mid - - - saturated_fold}
    3.6 {scm_gate - - saturated_fold}
    5.4 {scm_mid - - triode_fold}
}
set column_x [expr {$stack_x - 2.4}]
foreach {base nets} $rows {
    frame 0 [expr {$stack_base + $base}]
    fingers p $stack_x 1.0 18 [lrepeat [expr {[llength $nets] - 1}] {scm_gate -}] $nets
    set left($base) [lindex $region 0]
    set right($base) [lindex $region end]
    if {$base == 0.0} {set stack_gates $gate}
    set net [lindex $nets 0]
    rect m1 $column_x 0.39 [expr {$left($base) + 0.1}] 0.62
    column $column_x 0.5 [local [dict get $channel_b $net]]
    cut via1 $column_x [local [dict get $channel_b $net]]
    lappend vias($net,[dict get $channel_b $net]) $column_x
    set column_x [expr {$column_x + 0.6}]
}
frame 0 $stack_base
foreach center $stack_gates index [lsearch -all $stack_gates *] {
    set top [expr {$index < 3 ? 5.4 : 1.8}]
    rect poly [expr {$center - 9.0}] 1.0 [expr {$center + 9.0}] $top
}
foreach {y start last} [list 1.4 [expr {[lindex $stack_gates 0] - 0.165}] 3 5.0 [expr {$left(3.6) - 0.085}] 2] {
    foreach center [lrange $stack_gates 0 $last] {
        rect pc [expr {$center - 0.085}] [expr {$y - 0.085}] [expr {$center + 0.085}] [expr {$y + 0.085}]
    }
    rect li $start [expr {$y - 0.085}] [expr {[lindex $stack_gates $last] + 0.165}] [expr {$y + 0.085}]
}
rect li [expr {$left(3.6) - 0.085}] 4.6 [expr {$left(3.6) + 0.085}] 5.0

# folds
column $right(1.8) 2.3 3.2
column $right(3.6) 3.2 4.1
rect m1 [expr {$right(3.6) - 0.115}] 3.085 [expr {$right(1.8) + 0.115}] 3.315
set fold_x [expr {$right(0.0) + 0.6}]
rect m1 [expr {$right(0.0) - 0.1}] 0.39 [expr {$fold_x + 0.115}] 0.62
column $fold_x 0.5 6.75
rect m1 [expr {$right(5.4) - 0.115}] 6.635 [expr {$fold_x + 0.115}] 6.865
column $right(5.4) 5.9 6.75
set stack_right [expr {$fold_x + 0.5}]

# well tap over the stacks, tied up to the supply track
frame 0 0
set x1 [expr {$stack_x + 0.3}]
set x2 [expr {$fold_x - 1.0}]
rect nsd $x1 [expr {$well_tap_y - 0.205}] $x2 [expr {$well_tap_y + 0.205}]
rect nsc [expr {$x1 + 0.12}] [expr {$well_tap_y - 0.085}] [expr {$x2 - 0.12}] [expr {$well_tap_y + 0.085}]
rect li [expr {$x1 + 0.04}] [expr {$well_tap_y - 0.165}] [expr {$x2 - 0.04}] [expr {$well_tap_y + 0.165}]
foreach step {0 1 2 3 4} {
    set x [expr {$stack_x + 3.0 + 10.0 * $step}]
    cut mcon $x $well_tap_y
    column $x $well_tap_y [dict get $channel_b vin]
    cut via1 $x [dict get $channel_b vin]
    lappend vias(vin,[dict get $channel_b vin]) $x
}

# weak inversion pair: MPAIR in two halves of six fingers about MDIODE and MSENSE
frame 0 $pair_base
set targets [dict merge $channel_b $channel_a]
set pair_half {scm_mid sink_gate scm_mid sink_gate scm_mid sink_gate scm_mid}
set pair_right [row p 1.0 8.0 4 [list $pair_half {mirror_gate vin start} $pair_half] mirror_gate $targets]

# outputs, kick and hold under the supply rail
frame 0 $output_base -1
set targets [dict merge $channel_a [list vin [list rail $vin_y]]]
set x [row p 1.0 8.0 12 {{vin bias_lo} {vin bias_latch} {vin bias_hi}} mirror_gate $targets]
set x [single p $x 0.42 1 {vin sink_gate} start $targets]
set output_right [single p $x 1.0 4 {vin hold} start $targets]

# tracks, and third-metal risers at the right for nets in more than one channel
frame 0 0
set riser_x [expr {max($stack_right, $pair_right, $output_right) + 0.6}]
set risers {}
foreach net {vin scm_gate mirror_gate sink_gate start hold} {
    dict set risers $net $riser_x
    set riser_x [expr {$riser_x + 0.8}]
}
set block_right [expr {$riser_x + 0.2}]
foreach tracks [list $channel_d $channel_b $channel_a] {
    dict for {net y} $tracks {
        set xs $vias($net,$y)
        if {[dict exists $risers $net]} {lappend xs [dict get $risers $net]}
        if {[string match bias_* $net]} {lappend xs [expr {$block_right - 0.2}]}
        track [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $y
        join_vias $net,$y $y
        if {[dict exists $risers $net]} {
            cut via2 [dict get $risers $net] $y
            lappend riser_y($net) $y
        }
        if {[string match bias_* $net]} {
            pin $net m2 [expr {$block_right - 0.3}] [expr {$y - 0.18}] $block_right [expr {$y + 0.18}]
        }
    }
}
set x [dict get $risers vin]
cut via1 $x $vin_y
cut via2 $x $vin_y
lappend riser_y(vin) $vin_y
dict for {net x} $risers {
    rect m3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$riser_y($net)] [expr {$x + 0.15}] [tcl::mathfunc::max {*}$riser_y($net)]
}

# start capacitor, its lower plate led down on third metal to the ground rail
# and its upper plate on fourth metal to the start riser
rect m3 [expr {$cap_x - 10.0}] 0.1 [expr {$cap_x + 10.0}] [expr {$cap_y - 12.0}]
foreach x [list [expr {$cap_x - 9.5}] [expr {$cap_x - 4.5}] $cap_x [expr {$cap_x + 4.5}] [expr {$cap_x + 9.5}]] {
    cut via1 $x $vss_y
    cut via2 $x $vss_y
}
set plate_y [expr {$cap_y + 12.8}]
set x [dict get $risers start]
rect m4 [expr {$cap_x - 0.5}] [expr {$cap_y + 10.0}] [expr {$cap_x + 0.5}] [expr {$plate_y + 0.3}]
rect m4 [expr {$cap_x - 0.5}] [expr {$plate_y - 0.3}] [expr {$x + 0.3}] [expr {$plate_y + 0.3}]
box values [um [expr {$x - 0.16}]] [um [expr {$plate_y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$plate_y + 0.16}]]
sky130::via3_draw

# rails and well
tap p 0 $block_right $vss_y
tap n 0 $block_right $vin_y
rect nwell -0.2 [expr {$stack_base - 0.4}] [expr {$block_right + 0.2}] [expr {$vin_y + 0.6}]
pin vss m1 0 [expr {$vss_y - 0.25}] 0.5 [expr {$vss_y + 0.25}]
pin vin m1 0 [expr {$vin_y - 0.25}] 0.5 [expr {$vin_y + 0.25}]

# saved from its folder, so that the cell keeps its bare name
cd $out_dir
save iref
gds write iref.gds
