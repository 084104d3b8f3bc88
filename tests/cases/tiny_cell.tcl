# Magic Tcl for cell tiny, written by nicecap.magic; do not edit.
# Coordinates are Magic internal units of 5 nm.
units internal
snap internal
drc off
cellname create tiny
load tiny -silent
box values 0 0 200 100
paint m1
box values 20 20 72 72
paint via1
box values -50 20 101 72
paint m2
box values 0 0 200 100
label a c m1
port make 1
box values -50 20 0 72
label b c m2
port make 2
cd {OUT}
save tiny
gds write tiny
puts "NICECAP-END tiny"
quit -noprompt
