# nicecap xschemrc: the project's rc over the kit's sky130A xschemrc; it adds this folder
# to the symbol library path (architecture section 5, schematic step).
#
# Netlist a signed-off cell CELL from the repo root, writing build/spice/CELL.spice:
#   xschem -n -s -q -x -r --rcfile xschem/xschemrc \
#     --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' \
#     -o build/spice -N CELL.spice xschem/CELL.sch
# -q quits when done (without it xschem waits for commands); -r keeps stderr open when
# run from make (without it xschem prints nothing, errors included). xschem exits 0 on
# success, 1 when the .sch is missing, 10 when this rc fails; after a failed rc it still
# writes a netlist with "IS MISSING" comments, so check the exit code and grep for that.
# Needs PDK_ROOT (e.g. /opt/pdk) and PDK (sky130A) in the environment.

if {![info exists env(PDK_ROOT)] || ![info exists env(PDK)]} {
  puts stderr "nicecap xschemrc: set PDK_ROOT and PDK (e.g. PDK_ROOT=/opt/pdk PDK=sky130A)"
  exit 1
}
set nicecap_xschem_dir [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :$nicecap_xschem_dir

# The kit's rc opens a TCP listener for a wave viewer the project does not use;
# batch netlisting (several at once under make -j) needs no port.
set bespice_listen_port {}
