* wirecheck case: garbled, no .ends
.subckt ring tap
Cw0 tap untied_substrate 4e-15
