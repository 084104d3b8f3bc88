# Review table

The project's record of the findings of "Design review of the plan" (R1 to R8) and of the
cases of the second review of the plan (issue 8): for each, the test or run that covers it
and its state. A state names the run that showed it; "not built yet" means that the part
which must show it does not exist yet, and its row stands in `signoff/pending`.

| finding | covered by | state |
|---|---|---|
| R1 offset and injected charge multiplied by 1/g | the model's Vos and q terms and the study's per-corner budget (model issue); rows track_g1 and track_steps over 40 samples (transfer bench) | not built yet |
| R2 no overload margin at g = 1/8 | the transfer bench's overload segment, a full floor(3 tau) hold from rest (row overload); the model's margin at 3 tau | not built yet |
| R3 settling set in phi2 on an Inc | row settling at every corner and over 40 samples (settling bench) | not built yet |
| R4 expanded output divided by an absolute capacitance | hand calculation of the charge-to-x^ conversion at the cap-high corner, within 1 % (capacitor-array issue) | not built yet |
| R5 decision rule, thresholds and hysteresis | model tests just past and short of each threshold; rows comp_trip_hi, comp_trip_lo, comp_offset_hi, comp_offset_lo; row overload | not built yet |
| R6 one g register for A (g[n+1]) and C (g[n]) | a transfer case with a step at each level in both directions; row logic_pattern | not built yet |
| R7 CI time | first part: `make signoff` (called by `make test` and CI) prints the wall time of each `signoff run`; second part: the transfer bench's CPU per cycle measured at schematic level, and one CI run on 2 cores before a release | first part in place (times in the closing note of the foundation issue); second part not built yet |
| R8 steps far beyond three hours | each issue's own landing | in use: the foundation issue is the first step |
| second review, case 1: transfer input too short for overload and tracking | the transfer input: a g = 1 sine that takes \|w\| past 0.25 V, a full floor(3 tau) hold from rest and a reversed hold as long (rows overload, track_g1; written into their pending reasons) | not built yet; the case holds for the plan (see below) |
| second review, case 2: offset stored in phi1 lands on the sampled output | the offset scheme chosen in the study before the op-amp is drawn, its phases in the model, the 10 mV budget checked there (written into the pending reasons of the op-amp and the model) | not built yet; the case holds for the plan |
| second review, case 3: reset does not clear the integrator | rst defined as g = 1, bo = 0 and B1, B2, B3, F, Bd, C cleared, with a minimum length; the transfer bench reaches rest through rst from a charged state (written into the pending reasons of the logic and the block) | not built yet; the case holds for the plan |

## Second review of the plan: the cases as they stand for the plan

Nothing here is simulated at transistor level: the parts each case concerns are not built.
Each number comes from the one-line calculation named with it.

1. **The transfer input is too short.** At g = 1/8 the state from rest under a held
   8 U_lim is w[n] = V_max (1 - a^n) with a = 16/17. After 15 cycles w is 0.239 V, after
   a full floor(3 tau) = 51 cycles 0.382 V
   (`python3 -c "a=16/17; print(0.4*(1-a**15), 0.4*(1-a**51))"` prints 0.2388 and 0.3818),
   so a short hold never tests the margin that the overload row is about. At g = 1 a sine
   of 0.9 U_lim with a 20-cycle period gives |H| = (8/17)/|1 - a e^(-j 2 pi/20)| = 1.52,
   a swing of 69 mV in w (`python3 -c "import cmath,math; a=16/17; print(0.045*(8/17)/abs(1-a*cmath.exp(-2j*math.pi/20)))"`
   prints 0.0685), against which the 32 mV limit of track_g1 passes a gain error of 47 %.
   Rule for the transfer bench: a g = 1 sine that takes |w| past 0.25 V, one full
   floor(3 tau) hold from rest, then an equally long reversed hold; B/F or split runs are
   chosen to fit CI, and these segments are never shortened.
2. **The offset stored in phi1 lands on the output sampled in phi1.** With the integrating
   capacitor held in feedback in phi1, the op-amp's inverting input sits at vcm + Vos and
   the output at vcm + Vos + w; a C array or Bd sampled against vcm takes w + Vos, which at
   g = 1/8 is 8 Vos in x^ (6 mV gives 48 mV, against the 10 mV budget). Rule: before the
   op-amp is drawn, the study chooses a switch-level scheme in which what C and Bd sample
   carries no Vos (for example, sampling between the output and the op-amp's inverting
   input), puts its phases in the model and checks the 10 mV budget there.
3. **Reset does not clear the integrator.** The plan names one rst input and no more.
   Rule: rst sets g = 1 and bo = 0 and clears B1, B2, B3, F, Bd and C to the zero state,
   with a minimum length; the transfer bench reaches rest through rst from a charged state.
