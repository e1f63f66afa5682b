set platform $::env(QDLL_PLATFORM)
read_lef $platform/lef/asap7_tech_1x_201209.lef
read_lef $platform/lef/asap7sc7p5t_28_L_1x_220121a.lef
foreach library $::env(QDLL_LIBS) {
  read_liberty $library
}
read_verilog $::env(QDLL_NETLIST)
link_design qdll_ctrl

# FLOORPLAN AND PLACEMENT
initialize_floorplan -die_area {0 0 6 6} -core_area {1 1 5 5} -site asap7sc7p5t
source $platform/openRoad/make_tracks.tcl
tapcell -distance 25 -tapcell_master TAPCELL_ASAP7_75t_L -endcap_master TAPCELL_ASAP7_75t_L
place_pins -hor_layers M4 -ver_layers M5
global_placement -density 0.5
detailed_placement

# GLOBAL ROUTE
set_routing_layers -signal M2-M7 -clock M2-M7
global_route
write_db $::env(QDLL_DESIGN)
