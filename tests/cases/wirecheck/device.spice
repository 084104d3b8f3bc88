* wirecheck case: a transistor drawn across the ring
.subckt ring tap
X0 tap tap tap tap sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ring
