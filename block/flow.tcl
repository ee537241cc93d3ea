# place and route a block of pilot-carry row cells
#   DESIGN=inv4 VERILOG=block/inv4.v LEF=build/lef/pilot_carry.lef \
#   LIB=lib/pilot_carry_tt_1p20V_25C.lib OUT=build/block openroad -exit -no_init block/flow.tcl

set design $::env(DESIGN)
set out $::env(OUT)
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set start [clock milliseconds]
file mkdir $out

read_lef $tech_lef
read_lef $::env(LEF)
read_liberty $::env(LIB)
read_verilog $::env(VERILOG)
link_design $design

# floorplan
# One row for each cell. The legaliser does not shift a placed cell to open a gap,
# and a 46-site cell placed mid-row in a 120-site row leaves no gap for another, so
# with three rows the fourth cell found no place.
set site_width 0.48
set row_height 11.34
set margin_x [expr {24 * $site_width}]
set margin_y $row_height
set core_width [expr {120 * $site_width}]
set core_height [expr {5 * $row_height}]
initialize_floorplan -site pc_site \
    -die_area [list 0 0 [expr {2 * $margin_x + $core_width}] [expr {2 * $margin_y + $core_height}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# Metal2 tracks run through the cells' pin columns, half a site in
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
foreach layer {Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# supply grid
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_ring -grid core -layers {Metal5 Metal4} -widths 1.2 -spacings 0.6 -core_offsets 1.2
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 19.2 -offset 9.6 -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen

place_pins -hor_layers Metal3 -ver_layers Metal2

# placement
global_placement -density 0.6
detailed_placement
filler_placement pc_fill_*
check_placement -verbose

# routing
set_routing_layers -signal Metal2-Metal4
global_route
detailed_route -output_drc $out/$design.drc.rpt -or_seed 1

write_db $out/$design.odb
write_def $out/$design.def
puts [format "flow: elapsed %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
