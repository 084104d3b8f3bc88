* wirecheck case: schematic of a device-less cell with one port
.subckt ring tap
* guardring x1 on tap kind=ntap
.ends
