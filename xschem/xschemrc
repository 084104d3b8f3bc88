# nicecap xschemrc: the project's rc over the kit's sky130A xschemrc; adds this
# folder to the symbol library path (architecture section 5, schematic step).
#
# Netlist a signed-off cell CELL from the repo root (writes build/spice/CELL.spice):
#   mkdir -p build/spice && xschem -n -s -q -x --rcfile xschem/xschemrc \
#     --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' \
#     -o build/spice -N CELL.spice xschem/CELL.sch
# Needs PDK_ROOT (e.g. /opt/pdk) and PDK (sky130A) in the environment.

set nicecap_xschem_dir [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$nicecap_xschem_dir
