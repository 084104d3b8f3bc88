* wirecheck case: the port renamed
.subckt ring vdd
Cw0 vdd untied_substrate 4e-15
.ends ring
