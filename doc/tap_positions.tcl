# Where OpenROAD's tapcell puts endcaps and bias taps in eight rows of skbias_site, at the template's distance.
# Run from the project root after `make views`: openroad -no_init -exit doc/tap_positions.tcl

set fp [open template/skbias.toml]
set template [read $fp]
close $fp
if {![regexp {\[taps\][^\[]*distance\s*=\s*([0-9.]+)} $template -> distance]} {
  error "template/skbias.toml gives no taps.distance"
}

read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef build/lef/skbias_site.lef
foreach lef [lsort [glob build/lef/skb_*.lef]] {
  read_lef $lef
}

# one inverter gives the floorplan a design to hold
set netlist [file join [pwd] build tap_positions.v]
set fp [open $netlist w]
puts $fp "module tap_positions (input A, output Y);\n  skb_inv_1 u0 (.A(A), .Y(Y));\nendmodule"
close $fp
read_verilog $netlist
link_design tap_positions

initialize_floorplan -die_area {0 0 120 40.32} -core_area {2.4 0 117.6 40.32} \
  -site skbias_site -flip_sites skbias_site
tapcell -distance $distance -tapcell_master skb_biastap -endcap_master skb_endcap

# ties of each row, left to right, with the free sites between them
set block [ord::get_db_block]
set site 0.48
foreach row [$block getRows] {
  set y [lindex [$row getOrigin] 1]
  set ties {}
  foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    set box [$inst getBBox]
    if {$master ne "skb_inv_1" && [$box yMin] == $y} {
      lappend ties [list [$box xMin] [$box xMax] $master]
    }
  }
  set ties [lsort -integer -index 0 $ties]
  set starts {}
  set free {}
  set previous {}
  foreach tie $ties {
    lappend starts [format %.2f [expr {[lindex $tie 0] / 1000.0}]]
    if {$previous ne ""} {
      lappend free [expr {round(([lindex $tie 0] - $previous) / 1000.0 / $site)}]
    }
    set previous [lindex $tie 1]
  }
  puts [format "row at %5.2f %-4s ties at %s; free sites %s" [expr {$y / 1000.0}] [$row getOrient] \
    [join $starts " "] [join $free " "]]
}
