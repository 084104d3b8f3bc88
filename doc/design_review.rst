Design review table
===================

One row per finding of "Design review of the plan" (R1 to R30) and per case of
"Cases from a second review of the plan" (C1 to C3). Each row gives the failing
case, its severity with the reason for it, the fix in the design or the reason
for none, the test or run that covers it, and its state. A state names the run
that showed it. "Not built yet" means that the part which must show it does not
exist yet, and its rows stand in ``signoff/pending``.

Severity is high where a correct-looking circuit would miss a row in silicon or
in most samples, medium where the cost is a wrong measurement, a budget or a
narrow case, and low where nothing in the design changes.

.. list-table::
   :header-rows: 1
   :widths: 6 22 14 24 22 12

   * - finding
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
     - state
   * - R1
     - At g = 1/8 an op-amp offset Vos puts 16 Vos and an injected charge q puts
       8 q/F into x^, so 2 mV of offset or 0.14 fC alone uses all of 1 % of FS.
     - high: the tracking rows fail in every sample with no visible fault.
     - Error budget of 16 \|Vos\| + 8 \|q\|/F plus the ratio errors; offset-compensated
       integrator; nfet switches with half-size dummies on the summing node;
       bottom-plate sampling; fully differential as the fallback.
     - The model's offset schemes and injection term (``tests/test_model.py``) and the
       budget at every corner in the decision-rule study; rows track_g1 and track_steps
       over 40 samples.
     - model and study in place: only input offset storage meets the budget (0.38 to
       0.45 % of FS at the five corners with plausible terms); the circuit's rows not
       built yet
   * - R2
     - A held 8 U_lim at g = 1/8 drives w to exactly V_max, so after a long hold
       the margin is below one sigma of the gA/F ratio.
     - high: about a third of the samples fail with a correct circuit.
     - The overload input holds each level for exactly floor(3 tau) cycles from
       rest, then the reversed level as long; the 10 tau peak is information only.
     - The transfer bench's overload segment (row overload); the model's margin
       at 3 tau (``tests/test_model.py``, the decision-rule study).
     - model in place: a floor(3 tau) hold from rest peaks at 0.2894 V at tau = 5; the
       circuit's row not built yet
   * - R3
     - Settling is set in phi2 on an Inc into g = 1, where beta is smallest, not
       by the phi1 load.
     - high: an op-amp sized for the phi1 load misses settling at every corner.
     - Unity-gain frequency at ss_cold set at that beta; the settling bench takes
       the worse of an Inc into g = 1 and a Dec into g = 1/8.
     - Row settling at every corner and over 40 samples; row opamp_settle.
     - not built yet
   * - R4
     - A bench that divides the output charge by the nominal C reports x^ up to
       18 % high at the cap-high corner.
     - medium: a measurement error, not a circuit error, but 9 to 18 % of FS.
     - The bench's virtual-ground feedback is a cap_mim_m3_1 of the unit's size,
       so x^ is ratiometric.
     - Hand calculation of the charge-to-x^ conversion at the cap-high corner,
       within 1 % (``tests/test_caparray.py``).
     - met for the array: with a unit of the layout as the feedback, bit 3 reads 4 units
       within 0.012 % at ss_cold, where the unit is 12 % larger than at tt; a bare
       cap_mim_m3_1 as the feedback reads 3.9 to 4.9 % high, since it lacks each drawn
       unit's 28.6 fF of wiring, so the transfer bench must take its feedback unit from
       the layout (``signoff run signoff/primitives.toml``, commit 55e13a5)
   * - R5
     - The plain rule overshoots V_max by up to one step; V_lo = V_hi/2 with a
       comparator 7 mV high lets an Inc double past V_max; a lowered V_hi chatters.
     - high: w leaves the allowed range or g chatters.
     - Look-ahead rule; V_hi = V_max less 3 sigma and the prediction error;
       2 (V_lo + 3 sigma) < V_hi - 3 sigma; rows comp_trip_hi and comp_trip_lo.
     - Model tests just past and short of each threshold, with comparator offsets
       (``tests/test_model.py``); the decision-rule study's guard bands; the comparator
       rows; row overload.
     - model and study in place: at tau = 5 the look-ahead rule needs V_lo of 0.06 V,
       not 0.11 V, or the overload input takes w to 0.3254 V; the circuit's rows not
       built yet
   * - R6
     - One g register cannot serve A, which needs g[n+1], and C, which needs g[n]:
       on a Dec the C array dumps 47 % of FS wrong.
     - high: every g change corrupts the output.
     - Every A unit samples in phi1 and g[n+1] selects which dump; C selects with
       g[n] when it samples; the register updates at the phi1-to-phi2 boundary.
     - The model's A array selected by g[n+1] and C by g[n], tested with a staircase that
       visits every g (``tests/test_model.py``); a transfer case with a step at each level
       in both directions; row logic_pattern.
     - model in place; the circuit's rows not built yet
   * - R7
     - A transfer run costs minutes and faults re-ran 40-sample rows, so CI
       broke 60 minutes.
     - medium: CI time, no effect on the circuit.
     - Budget in CPU-minutes from run counts; the transfer short form of about 80
       cycles; faults planted where the cheapest row catches them.
     - ``make test`` prints the wall time of each ``signoff run``; the transfer
       bench's CPU per cycle at schematic level; one CI run on 2 cores before a
       release.
     - first part in place (``make test``); the rest not built yet
   * - R8
     - Steps far beyond three hours, and all faults bundled in one step.
     - low: planning only.
     - Thirteen steps; each fault and rule comes with its part.
     - Each issue's own landing.
     - in use
   * - R9
     - A pmos pair at an input common mode of 0.6 V leaves its tail -30 mV from
       saturation at ss -40 °C.
     - high: the op-amp is dead at the cold slow corner.
     - vcm = 0.45 V; pair L of 0.25 um or more; split common modes as the fallback.
     - Row opamp_tail at every corner; row opamp_gain_edges; the op-amp's corner
       crossings (``benches/opamp.sp``, ``signoff/crossings/opamp.toml``).
     - met on the extracted layout (``signoff run signoff/opamp.toml``, commit 3d85371):
       with the pair's body on its tail the tail keeps 67.2 mV at ss_cold, and the gain at
       0.15 V and 0.75 V is 63.8 dB or more at the five corners and the four crossings
       (crossings on commit 6681bda); under the classic library the tail keeps only 51.4 mV
       at ss_cold (R30)
   * - R10
     - A 10/20 um transmission gate at mid-rail is 195 kohm at ss -40 °C, and an
       nfet alone is off there.
     - high: the block's switches stop working when cold.
     - Every signal node below about 0.8 V; nfet switches at vcm; the
       transmission gate only where a node swings high.
     - Row tgate_ron at every corner, with each attempt recorded; row settling at
       ss_cold.
     - switch part met: with both bodies on its driven side, ``tgate_io`` peaks at
       3433 ohm at ss_cold, against 65 kohm for the same switch with bodies on the rails
       (``signoff run signoff/primitives.toml``, commit f7cf41b; attempts in the
       switch's datasheet); the block's settling not built yet
   * - R11
     - At ngspice's default tolerances a 262-transistor integrator drifts 18 mV
       in 20 cycles from a converged run.
     - high: a correct circuit could fail, or a wrong one pass, on numerical
       error.
     - Benches start from reltol x trtol <= 1.5e-4 in ``[spice] options``.
     - The transfer bench's figures compared once at tt with a reltol 1e-5 run.
     - not built yet
   * - R12
     - The never-shortened transfer stimulus at tau = 17 costs about 560 CPU-min.
     - medium: CI time.
     - tau = 5 planned for CI; the study picks the largest tau that fits; each step
       reports its transistor count.
     - The block's CPU per cycle at schematic level; CI prints each signoff run's
       time.
     - not built yet
   * - R13
     - The kit gives each MIM 2.8 % / sqrt(W L) of mismatch, 0.70 % for a 4 um
       unit, and a model with this alone fails 1 % of FS in 39 % of samples.
     - high: most of the tracking budget is gone before any circuit error.
     - Units of 18 to 20 um, fixed by the model's Monte Carlo; ratio errors in the
       budget; the op-amp's load grows to 8 to 11 pF.
     - Row caparray_ratio_mc over 40 samples; the model's Monte Carlo in the
       decision-rule study; rows track_g1, track_steps and mc_yield.
     - the combined models that signoff runs draw 0.47 % / sqrt(W L) (sw_mm_cmim), the
       classic library 2.8 % (R20, R30), so the unit is set for the classic figure:
       caparray_ref now has 22 um units, caparray_ratio_mc 0.0185 % under the combined
       models and 0.128 % under the classic library over 40 samples (commit 1cae928);
       the block's rows not built yet
   * - R14
     - The locked overload bar (0.4 V) is the first plan's V_max, so a V_max of
       0.3 V reads like easing it.
     - low: a reading of the terms, nothing in the design changes.
     - None to the design: the project tightens the overload bar to 0.3 V in its
       own ``[limits]`` and states the 0.3 V input range.
     - The transfer bench prints drive_x against U_lim of the design's V_max;
       ``signoff/cacc.toml`` holds the tightened bar.
     - not built yet: ``signoff/cacc.toml`` does not tighten the bar yet
   * - R15
     - A parallel look-ahead network hands the comparator k w^ with k <= 9/16,
       so the comparator's offset grows by 1/k in w^.
     - high: the guard bands and the Inc-Dec hysteresis fail.
     - Comparator rows measured through the network and referred to w^; about
       2.8 mV at the comparator, or a network with k nearer 1.
     - The comparator bench through the network over 40 samples; the model's
       threshold tests with the referred offset.
     - comparators met on the extracted netlists: offset sigma 2.30 mV (V_hi) and 2.70 mV
       (V_lo) referred to w^ over 40 samples under the combined models, 4.09 mV and 4.59 mV
       under the classic library, k = 0.473 (layout of commit 1701ac4); the reset nfets on
       their own fast strobe took the classic figure at V_hi from 5.41 mV to 4.09 mV; the
       model's threshold tests with the measured sigma not run yet
   * - R16
     - The CI budget came from a probe without comparators, look-ahead network or
       logic.
     - medium: CI time.
     - tau = 5 planned, about 400 transistors for the whole block, each step
       reporting its count.
     - The block's CPU per cycle at schematic level; CI prints each signoff run's
       time.
     - not built yet
   * - R17
     - A probe op-amp rang at 220 MHz in every non-overlap gap, and default
       tolerances hid it.
     - high: the sampled output is wrong by the ring, and the error is hidden.
     - The op-amp is stable in every switch configuration, gaps included; tight
       tolerances; clock edges from the logic's own drivers.
     - Rows opamp_pm_cycle and opamp_peak_cycle (``benches/opamp.sp``: hold, autozero,
       integrate at an Inc into g = 1 and at g = 1/8, and the gap); the transfer bench's
       one reltol 1e-5 comparison.
     - op-amp met on its extracted layout under both model sets (commit 3258d46), at
       worst 64.1 deg and 1.92 dB of peaking; a single-source loop break had missed an
       18 deg second crossing; the block not built yet
   * - R18
     - A StrongARM's kickback of 17 to 23 fC moves the trip point by 26 mV or more
       when one input sits on a stiff source.
     - high: six times the trip row.
     - Both comparator inputs see matched capacitive networks; the comparator
       bench at reltol 1e-5.
     - Rows comp_trip_hi and comp_trip_lo through the network at every corner;
       the transfer bench's decision check.
     - met for the comparators: both inputs on networks of 28 units a node with every
       bottom plate on vcm when deciding; trip errors at most 2.87 mV under the combined
       models and 3.45 mV under the classic library at every corner on the extracted
       netlists, with 110 to 183 mV of kick on node s (layout of commit 1701ac4); a
       first layout with dummies on xp and xn extracted unequally and reached 5.27 mV at
       ff_hot; the transfer bench's decision check not built yet
   * - R19
     - At tau = 5 an input inside 8 U_lim that holds w near +0.25 V at g = 1 and
       then steps by 8 U_lim drives \|w\| to 0.352 V, past V_max; the overload input
       from rest never meets it.
     - high: the mission (w inside V_max for every input up to 8 U_lim) fails with a
       correct circuit.
     - tau = 7 (B1 = B2 = B3 = 3 units, Bd = 6), V_lo about 0.11 V, a transfer input
       of about 140 cycles and a block of about 300 transistors.
     - An own row overload_step on the step segment of the transfer input; the
       study's search rerun at tau = 7 with the measured comparator sigma.
     - not built yet: the study at tau = 7 comes with the block's schematic step
   * - R20
     - signoff simulates with the kit's combined models, the users named the classic
       library sky130.lib.spice, whose MIM mismatch is six times larger.
     - high: a row met in CI can fail under the users' library.
     - Every datasheet gives its rows under both; the block's tracking rows are run
       over 40 samples with the classic library outside CI.
     - The classic-library runner (``nicecap/classic.py``, ``tests/test_classic.py``)
       and the two-library tables of the datasheets.
     - runner in place; the primitive datasheets carry both tables (runs on commit
       1cae928) and the op-amp's datasheet too (commit 3d85371); the block's not built yet
   * - R21
     - The pending row asked the g = 1 sine to take \|w\| past 0.25 V, which a 0.9 U_lim
       sine reaches only with a period of about 100 cycles at tau = 7.
     - low: a wording of the stimulus, no circuit change.
     - The sine takes \|w\| past 0.2 V, two thirds of V_max (a period of about 45
       cycles at tau = 7).
     - The transfer bench prints the sine's largest \|w\| and its post script fails
       below 0.2 V.
     - pending row reworded (track_g1); the bench not built yet
   * - R22
     - tgate_io ties both bodies to a; with the switch open and b more than about
       0.4 V from a, b's diffusions conduct into the wells.
     - high: the capacitor on b loses charge while it should hold.
     - The block uses nfet switches; a tied-body gate only where both sides stay
       within 0.3 V while it is open.
     - The transfer bench prints the largest open-state \|a - b\| over every
       tied-body switch, or the block has none.
     - the limit stands in the switch's datasheet and schematic; the block not built
       yet
   * - R23
     - Capacitor arrays of 4.275, 2.375 and 2.305 um units were refused as off the
       5 nm grid, and the message named no parameter.
     - medium: legal designs refused, with an unhelpful message.
     - Positions derived from halves are snapped to the grid; every refusal names
       its parameter.
     - The three sizes as cases in the array's tests.
     - fixed: the dummies' via3 and the top-plate bridges sit on the grid below the centre;
       the three sizes build, and each passed signoff's drc and lvs in a configuration
       outside the project (4-bit arrays, one run each); ``tests/test_caparray.py`` draws
       them and ``tests/test_refusals.py`` drives every parameter past its limit and checks
       that the message names it
   * - R24
     - The intent rules see connectivity up to metal3 only and pass a floating
       dummy gate; an n-tap ring around an nfet row silently makes it a pfet;
       magic.py takes any line with "invalid" or "not found" as an error and writes
       labels unquoted.
     - medium: faults passed silently, or good cells refused.
     - A ring of the wrong kind is refused; labels are quoted; Magic's errors are
       matched by their own form; the rule script's limits are listed.
     - One case each.
     - fixed but for two limits: a ring of the wrong kind is refused
       (``tests/test_ring_kind.py``); labels go into the Tcl as one quoted word, and a label
       that Magic itself refuses (a space, a slash, a control character) is refused before
       Magic runs, so the case of a label with a space cannot reach a layout; Magic's
       refusals are matched by the forms that Magic 8.3 prints (``tests/test_magic_build.py``,
       with a harmless "not found" line); the floating dummy gate and connectivity above
       metal3 stay open and are listed in ``doc/intent.md``
   * - R25
     - At the start of phi2 the charge that A's bottom plates and the discharged F
       dump kicks the output before the loop acts: -0.362 V on the overload row's
       reversal at g = 1/8.
     - high: w leaves V_max for a few ns in every such cycle.
     - B, F, B3 and the top-plate switches close first; the A and Bd bottom plates
       then move with current-limited edges of about 50 to 100 ns.
     - The op-amp's g = 1/8 integrate probe before drawing; the transfer bench's
       peak \|w\| over every instant.
     - not built yet
   * - R26
     - At g = 1/8 with w = 0.29 V, phi1b of 200 to 250 ns leaves about 2.1 mV of w
       unsettled after offset storage, 0.7 % of FS in x^.
     - high: a tracking error at the corners that the phi2 settling row does not see.
     - phi1 split unevenly: phi1a about 150 ns, phi1b 300 ns or more; an own row
       settling_phi1b.
     - The settling bench's phi1b case, rising to +0.29 V at ss_hot.
     - not built yet
   * - R27
     - A parallel network at tau = 7 hands the comparator k = 1/(a + b) = 1/2, so 5 mV
       referred to w^ is 2.5 mV at the comparator, about 2.1 mV to pass 40 samples.
     - high: the comparator rows fail with the probe's pair.
     - A pair of about 1.7 times the probe's area, or a network with k nearer 1.
     - The comparator bench through the network over 40 samples.
     - the comparator's pfet pair is ``diffpair_p``, 120 / 0.5 um a side (1.11 mV under
       the combined models and 1.18 mV under the classic library over 40 samples, the
       pair alone, commit 15e7c18); with k = 0.473 the comparator meets its offset rows
       under both model sets, 4.09 mV and 4.59 mV at worst under the classic library
       (commit 1701ac4); a network with k nearer 1 not tried
   * - R28
     - 140 cycles x 45 runs at 350 transistors, with the op-amp's sign-off, is about
       366 CPU-min, 66 minutes on 8 cores.
     - medium: CI time.
     - A ceiling of about 300 transistors, shorted dummies included; KLU and saved
       vectors; the cost per cycle measured on the extracted netlist.
     - The block's transfer bench for 10 cycles at tt, projected; CI prints each
       run's time.
     - the op-amp's sign-off on its extracted netlist cost about 101 CPU-min (each finger
       is an instance in twelve op-amps); its sample runs now stop after the operating
       point that the sample row reads, about 20 CPU-min (commit 3d85371); the block not
       built yet
   * - R29
     - A unit as laid out carries 28.6 fF (4.3 %) of wiring; a bare F would put A/F
       4.2 % high and 4 % of FS on the g steps.
     - high: a systematic tracking error at every corner.
     - A, B1, B2, B3, F and Bd come from one unit cell with the same wiring and
       neighbours, in common-centroid arrays with dummy rings.
     - A ratio bench on the extracted block (A/F, B/F, Bd/B, C against the feedback
       unit).
     - not built yet; the array's bench shows the 3.9 to 4.9 % of a bare unit
   * - R30
     - Under the classic library three signed-off rows failed: tgate_ron 5108 ohm at
       ss_cold, diffpair_offset_mc 2.46 mV and diffpair_n_offset_mc 2.52 mV; three held
       only just (caparray_ratio_mc 0.191 %, opamp_offset_mc 4.25 mV, opamp_tail
       51.4 mV).
     - high: the users' own runs fail signed-off cells.
     - Every row must hold under both model sets; a miss under the classic library
       stands in ``signoff/pending`` as classic:CONFIG:ROW. The primitives are resized
       for the worse: tgate_io 14 / 35 um, diffpair_p 120 / 0.5 um, diffpair_n
       60 / 1 um, caparray_ref of 22 um units.
     - The classic-library runner at the five corners and over 40 tt_mm samples
       (``python -m nicecap.classic``); the two-library tables of the datasheets.
     - primitives met under both (commit 1cae928, the pairs on commit 15e7c18):
       tgate_ron 4586 ohm classic (2839 signoff), diffpair_offset_mc 1.178 mV (1.110),
       diffpair_n_offset_mc 1.561 mV (0.571), caparray_ratio_mc 0.128 % (0.0185 %),
       mirror rows 0.69 and 0.62 % (0.62 and 0.66 %); the op-amp's rows hold under both on its extracted
       netlist (commit 3258d46), thinly under the classic library: opamp_tail 51.1 mV at
       ss_cold, opamp_idd 59.0 uA at ff_hot, opamp_pm 61.2 deg at ff_hot
   * - C1
     - A transfer input cut to fit CI holds overload too briefly to reach the
       margin, and a fast g = 1 sine moves w too little for track_g1 to see a
       gain error.
     - high: the bench would pass a design that misses overload and has a gross
       gain error.
     - The transfer input holds one full floor(3 tau) hold from rest and a
       reversed hold as long, and its g = 1 sine takes \|w\| past 0.6 V_max; these
       are never shortened, tau is chosen to fit instead.
     - Rows overload and track_g1 (written into their pending reasons).
     - not built yet; the case holds for the plan (see below)
   * - C2
     - With the offset stored in phi1, the output that C and Bd sample in phi1
       carries Vos, 8 Vos in x^ at g = 1/8.
     - high: 6 mV of offset gives 48 mV of x^, twice the limit.
     - Before the op-amp is drawn, the study chooses an offset scheme in which
       what C and Bd sample carries no Vos, and the model carries its phases.
     - The model's offset schemes (``tests/test_model.py``) and the decision-rule
       study's budget.
     - the case holds for the plan (cds puts 8 vos into x^ at g = 1/8, 6.471 % of FS
       at 15 mV); the study chose input offset storage in its own phase, which the
       op-amp must implement; the circuit not built yet
   * - C3
     - rst resets the registers only, so B1 and B2 keep their charge and x^
       decays over tens of cycles; at power-up w may start beyond V_max.
     - medium: a user-visible error after reset and at start-up, which no row
       covered.
     - rst sets g = 1 and bo = 0 and clears B1, B2, B3, F, Bd and C, with a
       minimum length.
     - The transfer bench reaches rest through rst from a charged state (written
       into the pending reasons of the logic and the block).
     - not built yet; the case holds for the plan

Case C1 in numbers
------------------

At g = 1/8 the state from rest under a held 8 U_lim is w[n] = V_max (1 - a^n).
Nothing here is simulated at transistor level.

- For the first plan (V_max 0.4 V, a = 16/17) w is 0.239 V after 15 cycles and
  0.382 V after a full floor(3 tau) = 51 cycles
  (``python3 -c "a=16/17; print(0.4*(1-a**15), 0.4*(1-a**51))"``), so a short hold
  never tests the margin. A 20-cycle sine of 0.9 U_lim swings w by 69 mV
  (``python3 -c "import cmath,math; a=16/17; print(0.045*(8/17)/abs(1-a*cmath.exp(-2j*math.pi/20)))"``),
  so the 32 mV limit of track_g1 passes a gain error of 47 %.
- For the present plan at tau = 5 (V_max 0.3 V, a = 0.8, b = 1.6) the full
  floor(3 tau) = 15-cycle hold reaches 0.289 V
  (``python3 -c "print(0.3*(1-0.8**15))"``), and a sine of 0.9 U_lim with a period
  of 5.6 tau = 28 cycles swings w by 0.191 V, past 0.6 V_max
  (``python3 -c "import cmath,math; print(0.9*0.0375*1.6/abs(1-0.8*cmath.exp(-2j*math.pi/28)))"``).
