# xschem -q quits when done, and -r keeps stderr open under make, where xschem would
# otherwise print nothing. xschem exits 0 on success, 1 when the .sch is missing and 10
# when this rc fails, and after a failed rc it still writes a netlist with "IS MISSING"
# comments, so the Makefile checks for the subcircuit line and for that text.

if {![info exists env(PDK_ROOT)]} {
  puts stderr "nicecap xschemrc: set PDK_ROOT to the folder that holds sky130A (e.g. /opt/pdk)"
  exit 1
}
if {![info exists env(PDK)] || $env(PDK) eq ""} {
  set env(PDK) sky130A
}
set nicecap_kit_rc $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
if {![file readable $nicecap_kit_rc]} {
  puts stderr "nicecap xschemrc: no kit xschemrc at $nicecap_kit_rc (PDK_ROOT=$env(PDK_ROOT) PDK=$env(PDK))"
  exit 1
}
set nicecap_xschem_dir [file dirname [file normalize [info script]]]
source $nicecap_kit_rc
append XSCHEM_LIBRARY_PATH :$nicecap_xschem_dir

# The kit's rc opens a TCP listener for a wave viewer. Batch netlisting under make -j
# needs no port, and parallel runs would fight over it.
set bespice_listen_port {}
