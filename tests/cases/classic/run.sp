* run at tt, 1.62 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /nowhere/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /nowhere/libs.tech/combined/continuous/models_fet.spice
.include /nowhere/libs.tech/combined/corners/tt.spice
.option seed=1
.temp 27
.param vdd=1.62
.include cells.spice
Va a 0 1
Vb b 0 1
X1 a b probe_cell
.control
op
let code = -1 / i(va) / 1000
let r = -1 / i(vb)
echo "corner_code = $&code"
echo "r_mc_ohm = $&r"
.endc
.param vdd=1.62
.param MC_MM_SWITCH=0
.end
