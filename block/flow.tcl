# shiftreg8: floorplan, taps, bias and supply grid, placement, fill and routing with OpenROAD
# Run from the project root after `make views`: openroad -no_init -exit block/flow.tcl

set design shiftreg8
set out build/block
file mkdir $out

proc template_value {text section key} {
  if {![regexp "\\\[$section\\\]\[^\\\[\]*\\m$key\\s*=\\s*(\[0-9.\]+)" $text -> value]} {
    error "template/skbias.toml gives no $section.$key"
  }
  return $value
}

set fp [open template/skbias.toml]
set template [read $fp]
close $fp
set distance [template_value $template taps distance]
set site_width [template_value $template site width]
set tracks [template_value $template site tracks]
set vpw_track [template_value $template bias vpw_track]
set vnw_track [template_value $template bias vnw_track]
set bias_width [template_value $template bias width]
set m2_offset [template_value $template metal2 offset]

# libraries
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef build/lef/skbias_site.lef
foreach lef [lsort [glob build/lef/skb_*.lef]] {
  read_lef $lef
}
read_verilog block/$design.v
link_design $design

set tech [ord::get_db_tech]
set block [ord::get_db_block]
proc dbu {microns} {
  return [expr {int(round([ord::microns_to_dbu $microns]))}]
}

# floorplan
# Four rows, the first flipped so that the block's top and bottom edges are NWell. The margin of 1.44 um on
# the left and right holds the nBuLay that the cells draw past their sides (1.06 um), and keeps the core's
# left edge on the Metal2 grid of 0.48 um. The bottom margin holds the supply and bias pins.
set rows 4
set row_height [expr {$tracks * 0.42}]
set core_width 96.00
set margin_x 1.44
set margin_y 1.68
set die_width [expr {$core_width + 2 * $margin_x}]
# The floorplan snaps the core's bottom to a row height from the die origin, so the rows start one row
# height up and the die is then cut to the margin.
initialize_floorplan -site skbias_site -flip_sites skbias_site \
  -die_area [list 0 0 $die_width [expr {($rows + 2) * $row_height}]] \
  -core_area [list $margin_x $row_height [expr {$margin_x + $core_width}] [expr {($rows + 1) * $row_height}]]
$block setDieArea [odb::new_Rect 0 [dbu [expr {$row_height - $margin_y}]] [dbu $die_width] \
  [dbu [expr {($rows + 1) * $row_height + $margin_y}]]]
if {[llength [$block getRows]] != $rows} {
  error "floorplan made [llength [$block getRows]] rows, not $rows"
}

# Metal2 and Metal4 tracks on the site centres, as the cells put them; the rest on the tech LEF's pitch
make_tracks Metal1 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset [expr {$margin_x + $m2_offset}] -x_pitch 0.48 -y_offset 0 -y_pitch 0.48
make_tracks Metal3 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset [expr {$margin_x + $m2_offset}] -x_pitch 0.48 -y_offset 0 -y_pitch 0.48
make_tracks Metal5 -x_offset 0 -x_pitch 0.42 -y_offset 0 -y_pitch 0.42

# endcaps and bias taps; skb_endcap ties both wells at every row end
tapcell -distance $distance -tapcell_master skb_biastap -endcap_master skb_endcap

# supply and bias nets
foreach {name type} {VDD POWER VSS GROUND VNW POWER VPW GROUND} {
  set net [$block findNet $name]
  $net setSpecial
  $net setSigType $type
  add_global_connection -net $name -pin_pattern "^$name\$" -inst_pattern .* \
    [expr {$type eq "POWER" ? "-power" : "-ground"}]
}
global_connect

# Metal1 stripes and Metal2 straps
# pdngen cannot drop vias onto cell pins, and a grid of bias straps alone is removed as floating, so the
# grid is drawn here. Every row gets a VPW and a VNW stripe of the cells' own line width on its bias
# tracks, and VDD and VSS follow the rails. Vertical Metal2 straps over the endcap columns at both ends
# join the stripes of every row (outer track VPW, middle VNW, inner VDD on the left and VSS on the right)
# and run down to the block's pins on the bottom edge.
set metal1 [$tech findLayer Metal1]
set via1 [$tech findLayer Via1]
set metal2 [$tech findLayer Metal2]

set cut [dbu 0.19]
set strap_width [dbu 0.20]
set via [odb::dbVia_create $block via1_strap]
odb::dbBox_create $via $via1 [expr {-$cut / 2}] [expr {-$cut / 2}] [expr {$cut / 2}] [expr {$cut / 2}]
odb::dbBox_create $via $metal1 [expr {-$cut / 2 - [dbu 0.05]}] [expr {-$cut / 2 - [dbu 0.01]}] \
  [expr {$cut / 2 + [dbu 0.05]}] [expr {$cut / 2 + [dbu 0.01]}]
odb::dbBox_create $via $metal2 [expr {-$strap_width / 2}] [expr {-$cut / 2 - [dbu 0.05]}] \
  [expr {$strap_width / 2}] [expr {$cut / 2 + [dbu 0.05]}]

set core [$block getCoreArea]
set core_left [$core xMin]
set core_right [$core xMax]
set die_bottom [[$block getDieArea] yMin]
set site [dbu $site_width]
set pitch [dbu 0.42]
set track_x [dbu $m2_offset]

set straps [dict create \
  VPW [list [expr {$core_left + $track_x}] [expr {$core_right - $track_x}]] \
  VNW [list [expr {$core_left + $site + $track_x}] [expr {$core_right - $site - $track_x}]] \
  VDD [list [expr {$core_left + 2 * $site + $track_x}]] \
  VSS [list [expr {$core_right - 2 * $site - $track_x}]]]

foreach name {VDD VSS VNW VPW} {
  set wire($name) [odb::dbSWire_create [$block findNet $name] ROUTED]
  set crossings($name) {}
}

foreach row [$block getRows] {
  set bottom [lindex [$row getOrigin] 1]
  set top [expr {$bottom + [dbu $row_height]}]
  if {[$row getOrient] eq "R0"} {
    set lines [list VSS $bottom VPW [expr {$bottom + $vpw_track * $pitch}] \
      VNW [expr {$bottom + $vnw_track * $pitch}] VDD $top]
  } else {
    set lines [list VDD $bottom VNW [expr {$top - $vnw_track * $pitch}] \
      VPW [expr {$top - $vpw_track * $pitch}] VSS $top]
  }
  foreach {name y} $lines {
    if {$name eq "VDD" || $name eq "VSS"} {
      set half [dbu 0.15]
      set shape FOLLOWPIN
    } else {
      set half [expr {[dbu $bias_width] / 2}]
      set shape STRIPE
    }
    odb::dbSBox_create $wire($name) $metal1 $core_left [expr {$y - $half}] $core_right [expr {$y + $half}] $shape
    if {[lsearch -exact $crossings($name) $y] < 0} {
      lappend crossings($name) $y
    }
  }
}

foreach name {VDD VSS VNW VPW} {
  foreach x [dict get $straps $name] {
    set ys [lsort -integer $crossings($name)]
    odb::dbSBox_create $wire($name) $metal2 [expr {$x - $strap_width / 2}] $die_bottom \
      [expr {$x + $strap_width / 2}] [expr {[lindex $ys end] + $cut / 2 + [dbu 0.05]}] STRIPE
    foreach y $ys {
      odb::dbSBox_create $wire($name) $via $x $y STRIPE
    }
  }
}

# block pins at the bottom ends of the left straps (VSS at the right one)
foreach name {VDD VSS VNW VPW} {
  set net [$block findNet $name]
  set term [$block findBTerm $name]
  if {$term eq "NULL"} {
    set term [odb::dbBTerm_create $net $name]
  }
  $term setSigType [$net getSigType]
  $term setSpecial
  set pin [odb::dbBPin_create $term]
  set x [lindex [dict get $straps $name] 0]
  odb::dbBox_create $pin $metal2 [expr {$x - $strap_width / 2}] $die_bottom [expr {$x + $strap_width / 2}] \
    [expr {$die_bottom + [dbu 0.60]}]
  $pin setPlacementStatus FIRM
}

# signal pins on the top edge, clear of the corners
set_io_pin_constraint -pin_names {CLK SI EN Q[*]} -region top:*
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 4 -min_distance 1.92

# placement
global_placement -density 0.6 -skip_initial_place
detailed_placement
check_placement -verbose

# fill every gap, then connect the fill cells' supplies
filler_placement skb_fill_1
global_connect
check_placement -verbose

# routing from Metal2 up; the clock is an ordinary net from its pin
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 0 -or_seed 1
set violations [detailed_route_num_drvs]
if {$violations != 0} {
  error "detailed_route left $violations violations ($out/route_drc.rpt)"
}

write_db $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.v
write_cdl -include_fillers -masters [lsort [glob build/spice/skb_*.spice]] $out/$design.cdl
