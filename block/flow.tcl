# Place and route of cml_prbs7
#
# Run from the project's root by make block:
#   openroad -exit -no_init block/flow.tcl
# Inputs come from the environment: PDK_ROOT, FLOW_HOME (for the OpenRCX rules of
# the kit), BLOCK_OUT (the output folder) and CELL_LEFS (the cells' rebuilt LEF,
# space separated).

source block/floorplan.tcl

# Inputs
set_thread_count [exec nproc]
set out $::env(BLOCK_OUT)
file mkdir $out
set tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

read_lef $tech_lef
read_lef build/site/cml_site.lef
foreach lef $::env(CELL_LEFS) {
  read_lef $lef
}
read_verilog block/cml_prbs7.v
link_design cml_prbs7

# Floorplan
puts "== floorplan: $rows rows of $sites sites"
make_rows
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# Bias slice at the right end of the lowest row
set bias_x [expr {$core_x + $core_width - $bias_width}]
place_inst -name bias -location [list $bias_x $core_y] -orientation R0 -status FIRM

# Placement
# Global placement runs twice, as in the flow's own scripts: once without the block
# pins, which then go beside the cells that they join, and once with them.
puts "== placing"
global_placement -skip_io -density $density -overflow 0.02

# Block pins, each pair side by side
place_pins -hor_layers Metal3 -ver_layers Metal4 \
  -group_pins {D D_N} -group_pins {CK CK_N} -group_pins {Q Q_N}
global_placement -density $density -overflow 0.02
detailed_placement
optimize_mirroring
check_placement -verbose

# Fill every gap
filler_placement {cml_fill_4 cml_fill_2 cml_fill_1}
check_placement -verbose

# Supplies of every slice
# The fill slices' VB stays off the net list: each joins its neighbours' VB by
# abutment, and the router would otherwise reach for every one of them.
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
global_connect

# Straps
puts "== joining the rails"
join_rails

# Routing
puts "== routing"
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 1

# Outputs
write_def $out/final.def
write_db $out/final.odb
write_verilog $out/final.v

# Parasitics for the pair report
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules
write_spef $out/final.spef
puts "== done"
