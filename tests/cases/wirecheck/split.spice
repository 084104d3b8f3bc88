* wirecheck case: the ring in two pieces, one without the port
.subckt ring tap
Cw0 tap untied_substrate 2e-15
Cw1 a_n300_n500# untied_substrate
+ 2e-15
.ends ring
