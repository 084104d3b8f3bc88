* wirecheck case: garbled element
.subckt ring tap
Cw0 tap
.ends ring
