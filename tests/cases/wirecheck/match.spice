* wirecheck case: extracted ring, the port and the substrate only
.subckt ring tap
Cw0 tap untied_substrate 4.16245e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends ring
