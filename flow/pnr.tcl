# Place and route pair_audit_block on DHSite rows (plain OpenROAD, no ORFS).
# Driven by pair_audit/library/block.py, which sets these environment variables:
#   TECH_LEF CELL_LEF VERILOG TOP OUT_DIR PLATFORM_DIR
#   CORE_W CORE_H MARGIN_X MARGIN_Y (um)  DENSITY  STRAP_PITCH STRAP_W (um)
#   optional, for a mixed block (flow/mixed.v): KIT_LEF (the kit's stdcell LEF) and
#   CMOS_ROWS (that many CoreSite rows of the kit's cells above the DHSite rows)
set out $::env(OUT_DIR)
proc stage {name} { puts "PAIR_AUDIT_STAGE $name [clock milliseconds]" }
stage start
read_lef $::env(TECH_LEF)
if {[info exists ::env(KIT_LEF)] && $::env(KIT_LEF) ne ""} { read_lef $::env(KIT_LEF) }
read_lef $::env(CELL_LEF)
read_verilog $::env(VERILOG)
link_design $::env(TOP)

# --- floorplan: DHSite rows only (DESIGN.md section 1) ---
# Margins and core are whole sites / rows so that nothing snaps.
set mx $::env(MARGIN_X)
set my $::env(MARGIN_Y)
set cw $::env(CORE_W)
set ch $::env(CORE_H)
set cmos_rows [expr {[info exists ::env(CMOS_ROWS)] && $::env(CMOS_ROWS) ne "" ? $::env(CMOS_ROWS) : 0}]
# (a mixed block starts from CoreSite rows: initialize_floorplan refuses a main site
# taller than another site in the LEF, IFP-0054; the DHSite rows are made below)
initialize_floorplan -site [expr {$cmos_rows > 0 ? "CoreSite" : "DHSite"}] \
  -die_area  [list 0 0 [expr {$cw + 2*$mx}] [expr {$ch + 2*$my}]] \
  -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]
# A mixed block: the top CMOS_ROWS rows of 3.78 um stay CoreSite rows of the kit's
# cells (R0 / MX alternating from the band's bottom, so VSS lies on the
# band's bottom and top edges, on the DHSite rows' VSS pitch, and VDD at the
# kit rows' shared edges). The kit cells' VDD rails form by abutment (fill cells
# close every gap); VDD is routed as a signal net to a Metal2 port and to
# cml2cmos_1's VDD pin (DESIGN.md: a pin on its own track, never a Metal1 rail at
# mid-height of a DHSite row). The CoreSite rows below them are replaced by
# DHSite rows (R0 / MX alternating from the core's bottom).
if {$cmos_rows > 0} {
  set block [ord::get_db_block]
  set u [$block getDefUnits]
  set ysplit [expr {round(($my + $ch - $cmos_rows * 3.78) * $u)}]
  foreach row [$block getRows] {
    # (initialize_floorplan also lays DHSite rows over the CoreSite band: removed too)
    if {[lindex [$row getOrigin] 1] < $ysplit || [[$row getSite] getName] ne "CoreSite"} { odb::dbRow_destroy $row }
  }
  set site ""
  foreach lib [[ord::get_db] getLibs] {
    set s [$lib findSite DHSite]
    if {$s ne "NULL" && $s ne ""} { set site $s; break }
  }
  if {$site eq ""} { error "no DHSite in the LEF" }
  set sw [$site getWidth]
  set nx [expr {int(round($cw * $u / $sw))}]
  set ndh [expr {int(round(($ysplit - $my * $u) / (7.56 * $u)))}]
  for {set k 0} {$k < $ndh} {incr k} {
    set y [expr {round($my * $u) + $k * round(7.56 * $u)}]
    odb::dbRow_create $block "DH_ROW_$k" $site [expr {round($mx * $u)}] $y \
      [expr {$k % 2 == 0 ? "R0" : "MX"}] HORIZONTAL $nx $sw
  }
  puts "PAIR_AUDIT_ROWS $ndh DHSite, $cmos_rows CoreSite from y = [expr {$ysplit / double($u)}]"
}
source $::env(PLATFORM_DIR)/make_tracks.tcl
# I/O pins on the bottom and top edges only: the VSS/VCC rails run to the
# left and right die edges.
# With a placement plan (PLACE_TCL, pair_audit/library/block.py plan_placement) the
# pins are placed with the cells, pair-aware; otherwise place_pins spreads them.
set plan [expr {[info exists ::env(PLACE_TCL)] && $::env(PLACE_TCL) ne ""}]
if {!$plan} {
  place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks \
    -exclude left:* -exclude right:*
}

stage floorplan
# --- power: VSS and VCC are special nets ---
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
if {$cmos_rows > 0} {
  # the kit cells' VDD and cml2cmos_1's VDD pin (flow/mixed_power.tcl)
  add_global_connection -net VDD -pin_pattern {^VDD$} -power
  source $::env(PLATFORM_FLOW_DIR)/mixed_power.tcl
}
global_connect
set_voltage_domain -name CORE -power VCC -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal4}
# Explicit rails where the cells have them (no follow-pins): VSS on Metal1 at
# every DHSite row boundary, VCC on Metal3 at every row's mid-height.
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -pitch 7.56 -offset 0 -nets {VSS} -extend_to_boundary
add_pdn_stripe -grid grid -layer Metal3 -width 0.88 -pitch 7.56 -offset 3.78 -nets {VCC} -extend_to_boundary
# Vertical straps on Metal4 (VSS, VCC pairs); they carry the supply pins.
add_pdn_stripe -grid grid -layer Metal4 -width $::env(STRAP_W) -spacing $::env(STRAP_SP) \
  -pitch $::env(STRAP_PITCH) -offset $::env(STRAP_OFF) -nets {VSS VCC}
add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal3 Metal4}
pdngen
if {$cmos_rows > 0} { mixed_trim_vcc $ysplit }
write_def $out/pdn.def

stage pdn
# --- placement ---
if {$plan} {
  # pair-aware placement: every logic cell and I/O pin where the plan puts it
  source $::env(PLACE_TCL)
  puts "PAIR_AUDIT_PLAN $::env(PLACE_TCL)"
} else {
  global_placement -density $::env(DENSITY) -pad_left 0 -pad_right 0
  detailed_placement
}
check_placement -verbose
if {$cmos_rows > 0} {
  mixed_vdd_tap $::env(VDD_TAP_INST) $ysplit [expr {round(($ch + 2 * $my) * $u)}]
}
filler_placement $::env(FILL_CELLS)
global_connect
check_placement -verbose
write_def $out/placed.def
write_db $out/placed.odb
# Pair routes (plan pair_routes, pair_audit/library/pairroute.py): every differential
# pair drawn as a matched twin from placed.def, made special nets that the router
# leaves alone and routes around.
if {[info exists ::env(PAIR_ROUTE_CMD)] && $::env(PAIR_ROUTE_CMD) ne ""} {
  exec {*}$::env(PAIR_ROUTE_CMD) >@ stdout 2>@ stderr
  source $out/pair_routes.tcl
}

stage place
# --- routing: VB and the data nets are ordinary signal nets ---
set_routing_layers -signal Metal2-Metal5
# Optional pair rule (pair_audit/library/block.py, pair_rule=...): a non-default rule with
# extra spacing on both nets of every differential pair, so that neither net of a
# pair runs at minimum spacing beside an aggressor (VB, a clock, another signal).
# A plan's spacing_rule sets the same rule on the pair nets it names
# (PAIR_NETS; flow/prbs_place.yaml: less capacitance per um on long nets).
if {[info exists ::env(PAIR_NDR_SPACING)] && $::env(PAIR_NDR_SPACING) ne ""} {
  set ndr [create_ndr -name diffpair -spacing $::env(PAIR_NDR_SPACING)]
  foreach n $::env(PAIR_NETS) { assign_ndr -ndr diffpair -net $n }
  puts "PAIR_AUDIT_NDR diffpair spacing $::env(PAIR_NDR_SPACING) on [llength $::env(PAIR_NETS)] nets"
}
# VB on Metal2 beside a cell's off-track Metal2 edge: the kit's M2.e (0.24 um
# between lines wider than 0.195 um over more than 1 um) is not in the tech LEF,
# and TritonRoute left VB 0.235 um from a latch's Metal2 (kit DRC M2.e, measured
# with the pair-aware plan). A spacing rule on VB keeps it 0.24 um away; the same
# rule on every other signal net without a pair rule (TritonRoute left a1_p 0.23 um
# from cml_ef_1's 0.5 um wide EN Metal2 at the cell's edge: kit M2.e, issue 17).
if {$plan} {
  # (plan net_spacing: a wider spacing for these nets, e.g. VB alone when the pairs
  # are drawn by the pair router: kept clear of the pairs and the cells' inner nets)
  create_ndr -name vbspace -spacing [expr {[info exists ::env(NET_SPACING)] && $::env(NET_SPACING) ne "" ? $::env(NET_SPACING) : 0.24}]
  set ndr_nets {}
  if {[info exists ::env(PAIR_NDR_SPACING)] && $::env(PAIR_NDR_SPACING) ne ""} {
    set ndr_nets $::env(PAIR_NETS)
  }
  foreach net [[ord::get_db_block] getNets] {
    set n [$net getName]
    if {[$net getSigType] eq "SIGNAL" && ![$net isSpecial] && [lsearch -exact $ndr_nets $n] < 0} {
      assign_ndr -ndr vbspace -net $n
    }
  }
}
# (with every net drawn by the pair router there is nothing left to route)
set todo 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] eq "SIGNAL" && ![$net isSpecial]} { incr todo }
}
puts "PAIR_AUDIT_TO_ROUTE $todo"
if {$todo > 0} {
  global_route -allow_congestion
}
stage global_route
if {$todo > 0} {
  detailed_route -droute_end_iter 30 -output_drc $out/route_drc.rpt -verbose 0
}
write_def $out/routed.def
write_db $out/routed.odb
write_verilog $out/routed.v
report_wire_length -net * -summary
# Routed parasitics for STA (pair_audit/library/block.py, parasitics=True): OpenRCX with
# the platform's IHP rules on the routed wires, written as SPEF.
if {[info exists ::env(RCX_RULES)] && $::env(RCX_RULES) ne ""} {
  # (one model: the IHP rules hold DensityModel 0 only; the rules and which STA corner
  # reads the SPEF are stated in flow/constraints.yaml)
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(RCX_RULES)
  write_spef $out/routed.spef
  puts "PAIR_AUDIT_SPEF $out/routed.spef"
}
stage detailed_route
puts "PAIR_AUDIT_DONE"
