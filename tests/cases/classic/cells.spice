* The cells of bench probe
.subckt probe_cell a b
R1 a 0 {1000 * (process * 100 + rc)}
R2 b 0 {1000 * (1 + mc_mm_switch * agauss(0, 0.1, 1))}
.ends probe_cell
