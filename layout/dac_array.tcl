# Kalvi unit current-cell array and its dummy ring, written to build/layout/dac_array.gds

# VDDA mesh, in um
# The gradient bench reads these values to compute strap resistances, so keep them plain numbers.
set vdda_column_strap_layer  metal5     ;# Metal5, one strap over each unit column
set vdda_column_strap_width  1.6
set vdda_column_strap_pitch  11.8
set vdda_column_strap_length 352.8      ;# 18 rows of 19.6
set vdda_column_strap_count  18
set vdda_row_strap_layer     metal6     ;# TopMetal1, one strap over each unit row
set vdda_row_strap_width     3.0
set vdda_row_strap_pitch     19.6
set vdda_row_strap_length    256.4      ;# 18 columns of 11.8, and 22 on each side
set vdda_row_strap_count     18
set vdda_feed_layer          metal6     ;# TopMetal1 bars that feed the row straps from both sides
set vdda_feed_width          12.0       ;# 4.0 left 5.1 mV of drop at full scale
set vdda_feed_pin_ends       2          ;# VDDA pins at both ends of each feed bar
set vdda_feed_length         336.2      ;# from the first row strap to the last
set vdda_rail_layer          metal3     ;# Metal3 rail along each unit row, under the row strap
set vdda_rail_width          3.0

# unit cell
set unit_w 11.8        ;# unit pitch along a row
set unit_h 19.6        ;# unit pitch along a column
set m1_w 18            ;# M1, current source (xschem/dac_unit.sch)
set m1_l 1.5
set m2_w 8             ;# M2, cascode
set m2_l 0.5

# Metal3 lines in a unit row (bottom edge, top edge above the row's lower edge)
set stub_y0 1.8   ; set stub_y1 2.2     ;# drain stub, M2's drain to its switch-line track
set vbc_y0 8.8    ; set vbc_y1 9.2      ;# VBC line over M2's upper gate contact
set rail_y0 12.0  ; set rail_y1 15.0    ;# VDDA rail
set vbp_y0 18.64  ; set vbp_y1 19.04    ;# VBP line over M1's upper gate contact

# Metal4 switch-line tracks in a unit column: track k at x = track_x0 + k * track_pitch
set track_x0 0.3
set track_pitch 0.5
set track_w 0.25

# switch-line buses below the array, Metal3
set bus_top -6.0
set bus_pitch 1.6
set bus_w 0.8

# substrate tie ring (ptap to VSS) around the n-well
set nwell_margin 0.5
set tie_gap 1.5
set tie_w 1.0

# bias spines on both sides (Metal4) and their joining lines above the array (Metal3)
set vbp_spine_x 4.5
set vbc_spine_x 6.0
set spine_w 0.5
set vbp_join_y 5.0
set vbc_join_y 6.5
set join_w 0.5

set vdda_feed_x 10.0

# Layer use: Metal1 and Metal2 inside the units, Metal3 along the rows (bias lines,
# VDDA rail, drain stubs, switch-line buses), Metal4 along the columns (switch-line
# tracks, bias spines), Metal5 and TopMetal1 for the VDDA mesh.

set script_dir [file dirname [file normalize [info script]]]
set root [file dirname $script_dir]
set placement_file [file join $root layout dac_array_placement.txt]
set gds_out [file join $root build layout dac_array.gds]

proc fail {message} {
    puts stderr "dac_array.tcl: $message"
    exit 1
}

proc rect {type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $type
}

proc pin {name type x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $type
    select area label
    port make
    select clear
}

# placement
set rows {}
if {[catch {open $placement_file r} handle]} {fail "cannot read $placement_file"}
while {[gets $handle line] >= 0} {
    if {[string match "#*" $line] || [string trim $line] eq ""} continue
    lappend rows [regexp -all -inline {\S+} $line]
}
close $handle
set n_rows [llength $rows]
set n_cols [llength [lindex $rows 0]]
if {$n_rows != 18 || $n_cols != 18} {fail "placement is $n_rows x $n_cols, expected 18 x 18"}
set counts [dict create]
foreach row $rows {
    if {[llength $row] != $n_cols} {fail "ragged placement row: $row"}
    foreach place $row {
        if {![regexp {^(RR|--|[0-9][0-9])$} $place]} {fail "unknown place '$place'"}
        dict incr counts $place
    }
}
if {[dict get $counts RR] != 68 || [dict get $counts --] != 1} {fail "placement needs 68 dummies and one spare"}
for {set k 0} {$k < 19} {incr k} {
    set want [expr {$k < 4 ? (1 << $k) : 16}]
    set key [format %02d $k]
    if {![dict exists $counts $key] || [dict get $counts $key] != $want} {fail "S$k has the wrong number of units"}
}

set array_w [expr {$n_cols * $unit_w}]
set array_h [expr {$n_rows * $unit_h}]

# the mesh figures above must describe what is drawn
foreach {name value} [list \
        vdda_column_strap_pitch $unit_w vdda_column_strap_length $array_h \
        vdda_column_strap_count $n_cols vdda_row_strap_pitch $unit_h \
        vdda_row_strap_length [expr {$array_w + 2 * ($vdda_feed_x + $vdda_feed_width)}] \
        vdda_row_strap_count $n_rows \
        vdda_feed_length [expr {($n_rows - 1) * $unit_h + $rail_y1 - $rail_y0}]] {
    if {abs([set $name] - $value) > 1e-6} {fail "$name is [set $name] but the drawing gives $value"}
}

# devices from the kit's generator
# doports 0: the generator's D/S/G labels would name nets inside the units
set fet_params [list nf 1 m 1 guard 0 doports 0]
load dac_fet_m1
box values 0 0 0 0
magic::gencell sg13g2::sg13_hv_pmos m1 w $m1_w l $m1_l {*}$fet_params
select cell m1
set m1_box [box values]
set m1_cell [instance list celldef m1]
load dac_fet_m2
box values 0 0 0 0
magic::gencell sg13g2::sg13_hv_pmos m2 w $m2_w l $m2_l {*}$fet_params
select cell m2
set m2_box [box values]
set m2_cell [instance list celldef m2]
if {abs([lindex $m1_box 2] - 3.42) > 1e-6 || abs([lindex $m1_box 3] - 19.24) > 1e-6} {fail "M1 is drawn as $m1_box, the cell plan wants 3.42 x 19.24"}
if {abs([lindex $m2_box 2] - 2.42) > 1e-6 || abs([lindex $m2_box 3] - 9.24) > 1e-6} {fail "M2 is drawn as $m2_box, the cell plan wants 2.42 x 9.24"}

# Unit plan, left to right: M2 (drain D2, gate, source S2) then M1 (drain D1, gate,
# source S1), then the n-well tap.  The generator puts the drain on the left.
#   M2 in x 0..2.42, y 0..9.24:  Metal1 stripes D2 0.62..0.92, S2 1.50..1.80
#   M1 in x 2.42..5.84, y 0..19.24: Metal1 stripes D1 3.04..3.34, S1 4.92..5.22
# Metal2 stripes (0.05 inside the Metal1 ones) run 0.65 to 8.59 on M2, 0.65 to 18.59 on M1.
# Gate contacts sit 0.295..0.505 above the bottom and below the top of each device.
proc draw_unit_common {m1_cell m2_cell} {
    box values 2.42um 0um 2.42um 0um
    getcell $m1_cell child ll
    identify xm1
    box values 0um 0um 0um 0um
    getcell $m2_cell child ll
    identify xm2
    # n-well tap beside M1's source, thick-oxide N+ (the devices are thick-oxide)
    rect hvnsd 6.2 1.0 7.2 18.2
    rect hvnsc 6.47 1.3 6.93 17.9
    rect metal1 6.3 1.2 7.1 18.0
    # M1's source to the tap
    rect metal1 4.92 10.0 7.1 11.0
    # X: M2's source to M1's drain
    rect metal1 1.5 3.5 3.34 5.5
    # M2's gate pads are 0.28 wide between its Metal2 stripes: lengthen them for Metal2 area
    rect metal2 1.07 -0.3 1.35 0.545
    rect metal2 1.07 8.695 1.35 9.3
    # M1's source up to the VDDA rail
    rect via2 4.97 12.2 5.17 14.8
    # VDDA rail down from the mesh: Metal3 rail -> Metal4 pad -> Metal5 strap -> TopMetal1
    rect metal4 10.0 12.0 11.4 15.0
    rect via3 10.05 12.1 11.35 13.4
    rect via4 10.05 13.6 11.35 14.9
    rect via5 10.1 12.15 11.3 13.35
    # one n-well over the whole unit, merging with its neighbours
    rect nwell 0 0 11.8 19.6
}

load dac_unit_active
draw_unit_common $m1_cell $m2_cell
rect via2 3.6 18.74 4.66 18.94      ;# M1's gate to the VBP line
rect via2 1.11 8.9 1.31 9.1         ;# M2's gate to the VBC line
rect via2 0.67 1.2 0.87 1.6         ;# M2's drain up to its stub, clear of the track vias
rect metal3 0.67 1.2 0.87 $stub_y1

load dac_unit_dummy
draw_unit_common $m1_cell $m2_cell
# every terminal on VDDA: drains, sources and the tap joined on Metal1 ...
rect metal1 0.62 3.5 7.1 6.5
# ... M1's gate (lower contact) to its source, M2's gate (lower contact) to its drain
rect metal1 4.7 0.295 5.22 0.505
rect metal1 4.92 0.295 5.22 0.9
rect metal1 0.62 0.295 1.1 0.505
rect metal1 0.62 0.295 0.92 0.9

# array
load dac_array_hier
# layout row 0 is the bottom; placement row 0 is the top
for {set r 0} {$r < $n_rows} {incr r} {
    set y [expr {($n_rows - 1 - $r) * $unit_h}]
    for {set c 0} {$c < $n_cols} {incr c} {
        set x [expr {$c * $unit_w}]
        set place [lindex $rows $r $c]
        box values ${x}um ${y}um ${x}um ${y}um
        if {$place eq "RR"} {
            getcell dac_unit_dummy child 0 0
        } else {
            getcell dac_unit_active child 0 0
        }
        identify u_${r}_${c}
        if {$place eq "RR"} continue
        if {$place eq "--"} {
            # spare: its drain stub runs to the VDDA strap of its column
            rect metal3 [expr {$x + 0.67}] [expr {$y + $stub_y0}] [expr {$x + 11.4}] [expr {$y + $stub_y1}]
            rect metal4 [expr {$x + 10.0}] [expr {$y + $stub_y0}] [expr {$x + 11.4}] [expr {$y + 3.0}]
            rect via3 [expr {$x + 10.05}] [expr {$y + $stub_y0 + 0.05}] [expr {$x + 11.35}] [expr {$y + $stub_y1 - 0.05}]
            rect via4 [expr {$x + 10.05}] [expr {$y + 2.4}] [expr {$x + 11.35}] [expr {$y + 2.95}]
            continue
        }
        set k [scan $place %d]
        set tx [expr {$x + $track_x0 + $k * $track_pitch}]
        set sx0 [expr {min($x + 0.67, $tx)}]
        set sx1 [expr {max($x + 0.87, $tx + $track_w)}]
        rect metal3 $sx0 [expr {$y + $stub_y0}] $sx1 [expr {$y + $stub_y1}]
        rect via3 $tx [expr {$y + $stub_y0 + 0.05}] [expr {$tx + $track_w}] [expr {$y + $stub_y1 - 0.05}]
        # the track of line k in this column reaches up to its highest unit
        set key "$k,$c"
        if {![info exists track_top($key)] || $track_top($key) < $y + $stub_y1 + 0.1} {
            set track_top($key) [expr {$y + $stub_y1 + 0.1}]
        }
    }
}

# switch-line buses below the array, each line's column tracks dropping onto its bus
for {set k 0} {$k < 19} {incr k} {
    set by1 [expr {$bus_top - $k * $bus_pitch}]
    set by0 [expr {$by1 - $bus_w}]
    rect metal3 0 $by0 $array_w $by1
    pin S$k metal3 0.2 $by0 1.0 $by1
}
foreach key [array names track_top] {
    lassign [split $key ,] k c
    set tx [expr {$c * $unit_w + $track_x0 + $k * $track_pitch}]
    set by1 [expr {$bus_top - $k * $bus_pitch}]
    set by0 [expr {$by1 - $bus_w}]
    rect metal4 $tx [expr {$by0 + 0.1}] [expr {$tx + $track_w}] $track_top($key)
    rect via3 $tx [expr {$by0 + 0.25}] [expr {$tx + $track_w}] [expr {$by1 - 0.25}]
}

# bias lines along the active rows, fed from spines on both sides
set first_active 1
set last_active [expr {$n_rows - 2}]
for {set r $first_active} {$r <= $last_active} {incr r} {
    set y [expr {($n_rows - 1 - $r) * $unit_h}]
    rect metal3 [expr {-$vbp_spine_x - $spine_w}] [expr {$y + $vbp_y0}] [expr {$array_w + $vbp_spine_x + $spine_w}] [expr {$y + $vbp_y1}]
    rect metal3 [expr {-$vbc_spine_x - $spine_w}] [expr {$y + $vbc_y0}] [expr {$array_w + $vbc_spine_x + $spine_w}] [expr {$y + $vbc_y1}]
    foreach {sx name y0 y1} [list $vbp_spine_x vbp $vbp_y0 $vbp_y1 $vbc_spine_x vbc $vbc_y0 $vbc_y1] {
        foreach x0 [list [expr {-$sx - $spine_w}] [expr {$array_w + $sx}]] {
            rect via3 [expr {$x0 + 0.05}] [expr {$y + $y0 + 0.05}] [expr {$x0 + $spine_w - 0.05}] [expr {$y + $y1 - 0.05}]
        }
    }
}
set bottom_vbc [expr {($n_rows - 1 - $last_active) * $unit_h + $vbc_y0}]
set bottom_vbp [expr {($n_rows - 1 - $last_active) * $unit_h + $vbp_y0}]
foreach {sx y_low join_y name} [list $vbp_spine_x $bottom_vbp $vbp_join_y VBP $vbc_spine_x $bottom_vbc $vbc_join_y VBC] {
    set jy0 [expr {$array_h + $join_y}]
    set jy1 [expr {$jy0 + $join_w}]
    foreach x0 [list [expr {-$sx - $spine_w}] [expr {$array_w + $sx}]] {
        rect metal4 $x0 $y_low [expr {$x0 + $spine_w}] $jy1
        rect via3 [expr {$x0 + 0.05}] [expr {$jy0 + 0.05}] [expr {$x0 + $spine_w - 0.05}] [expr {$jy1 - 0.05}]
    }
    rect metal3 [expr {-$sx - $spine_w}] $jy0 [expr {$array_w + $sx + $spine_w}] $jy1
    set mid [expr {$array_w / 2.0}]
    pin $name metal3 [expr {$mid - 0.5}] $jy0 [expr {$mid + 0.5}] $jy1
}

# VDDA: Metal3 rail along every row, Metal5 strap over every column, TopMetal1 strap
# over every row and TopMetal1 feed bars on both sides
for {set r 0} {$r < $n_rows} {incr r} {
    set y [expr {$r * $unit_h}]
    rect $vdda_rail_layer 0 [expr {$y + $rail_y0}] $array_w [expr {$y + $rail_y1}]
    set sy0 [expr {$y + ($rail_y0 + $rail_y1 - $vdda_row_strap_width) / 2.0}]
    set xl [expr {-$vdda_feed_x - $vdda_feed_width}]
    rect $vdda_row_strap_layer $xl $sy0 [expr {$xl + $vdda_row_strap_length}] [expr {$sy0 + $vdda_row_strap_width}]
}
for {set c 0} {$c < $n_cols} {incr c} {
    set x0 [expr {$c * $unit_w + 10.7 - $vdda_column_strap_width / 2.0}]
    rect $vdda_column_strap_layer $x0 0 [expr {$x0 + $vdda_column_strap_width}] $vdda_column_strap_length
}
set fy0 $rail_y0
set fy1 [expr {$fy0 + $vdda_feed_length}]
foreach x0 [list [expr {-$vdda_feed_x - $vdda_feed_width}] [expr {$array_w + $vdda_feed_x}]] {
    rect $vdda_feed_layer $x0 $fy0 [expr {$x0 + $vdda_feed_width}] $fy1
    pin VDDA $vdda_feed_layer [expr {$x0 + 0.5}] [expr {$fy0 + 0.5}] [expr {$x0 + $vdda_feed_width - 0.5}] [expr {$fy0 + 2.5}]
    if {$vdda_feed_pin_ends == 2} {
        pin VDDA $vdda_feed_layer [expr {$x0 + 0.5}] [expr {$fy1 - 2.5}] [expr {$x0 + $vdda_feed_width - 0.5}] [expr {$fy1 - 0.5}]
    }
}

# the n-well over the array, and the substrate tie ring (ptap, Metal1) to VSS
set nx0 [expr {-$nwell_margin}]
set ny0 [expr {-$nwell_margin}]
set nx1 [expr {$array_w + $nwell_margin}]
set ny1 [expr {$array_h + $nwell_margin}]
rect nwell $nx0 $ny0 $nx1 $ny1
set i0 [expr {$tie_gap}]
set i1 [expr {$tie_gap + $tie_w}]
foreach {x0 y0 x1 y1} [list \
        [expr {$nx0 - $i1}] [expr {$ny0 - $i1}] [expr {$nx1 + $i1}] [expr {$ny0 - $i0}] \
        [expr {$nx0 - $i1}] [expr {$ny1 + $i0}] [expr {$nx1 + $i1}] [expr {$ny1 + $i1}] \
        [expr {$nx0 - $i1}] [expr {$ny0 - $i1}] [expr {$nx0 - $i0}] [expr {$ny1 + $i1}] \
        [expr {$nx1 + $i0}] [expr {$ny0 - $i1}] [expr {$nx1 + $i1}] [expr {$ny1 + $i1}]] {
    rect psd $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
}
foreach {x0 y0 x1 y1} [list \
        [expr {$nx0 - $i1 + 0.3}] [expr {$ny0 - $i1 + 0.3}] [expr {$nx1 + $i1 - 0.3}] [expr {$ny0 - $i0 - 0.3}] \
        [expr {$nx0 - $i1 + 0.3}] [expr {$ny1 + $i0 + 0.3}] [expr {$nx1 + $i1 - 0.3}] [expr {$ny1 + $i1 - 0.3}] \
        [expr {$nx0 - $i1 + 0.3}] [expr {$ny0 - $i0 + 0.3}] [expr {$nx0 - $i0 - 0.3}] [expr {$ny1 + $i0 - 0.3}] \
        [expr {$nx1 + $i0 + 0.3}] [expr {$ny0 - $i0 + 0.3}] [expr {$nx1 + $i1 - 0.3}] [expr {$ny1 + $i0 - 0.3}]] {
    rect psc $x0 $y0 $x1 $y1
}
pin VSS metal1 [expr {$nx0 - $i1 + 0.1}] [expr {$ny0 - $i1 + 0.1}] [expr {$nx0 - $i0 - 0.1}] [expr {$ny0 - $i1 + 0.9}]

# write the array flat, so that implants, thick oxide and wells merge across units
flatten dac_array
load dac_array
file mkdir [file dirname $gds_out]
gds write $gds_out
puts "dac_array.tcl: wrote $gds_out"
quit -noprompt
