# Decision rule and error budget of the companding accumulator

We recommend a single-ended integrator whose op-amp offset is stored at its input in a
phase of its own (input offset storage), the look-ahead decision rule with V_hi = 0.28 V and
V_lo = 0.06 V, tau = 5 (B = 4 units, F = 1, Bd = 4, A and C arrays of 1, 1, 2 and 4 units)
and the 18 um MIM unit. With the offset, injection and gain that we take as plausible, the
model's largest error is 0.38 to 0.45 % of FS at every corner, and 0.57 % of FS in the 99th
percentile of 400 mismatch samples, against the 1 % of the tracking rows. The lower threshold
of 0.11 V assumed so far lets the state pass V_max on the overload input, and the MIM mismatch
coefficient assumed so far is six times the kit's.

Every figure below comes from `python3 doc/study_decision_rule.py SECTION` on commit
a61b559 (2026-12-20), which runs the reference model `nicecap/model.py`; the section is named
with each table. V_max = 0.3 V, U_lim = V_max F/A = 37.5 mV and FS = 8 V_max = 2.4 V
throughout.

## The model

`nicecap/model.py` runs equations (3)-(4) of "Companding Switched Capacitor Filters",
section 2, as a charge balance of the summing node in phi1 and phi2, cycle by cycle:

- B split into B1 and B2, the spare B3, and bo, which swaps B2 and B3 on every Dec;
- the charge-doubling capacitor Bd, which samples w in phi1 and dumps on an Inc;
- the A array selected by g[n+1] and the C array by g[n]; C samples the output against
  vcmo and dumps into a unit-size feedback capacitor, which gives x^;
- both decision rules with comparator offsets referred to w^;
- each capacitor as a sum of units, each unit with its own error;
- the op-amp's gain and offset, the charge that the switches leave on the summing node,
  the summing node's parasitic and the split of vcmi and vcmo;
- three offset schemes: none (every plate against vcm), cds (every charge into the summing
  node taken against the offset-shifted virtual ground, so the output carries the offset),
  and ios (the offset stored at the op-amp's input in its own phase, with a residual).

With no error term, x^ equals the prototype's x of (1)-(2) to 1e-12 (`tests/test_model.py`).
The bang-bang peak metric of "Optimizing Continuous-Time Filters Driven by Bang-Bang
Signals", section II, is in `nicecap/peak.py`. For the accumulator it gives sum |h[k]| =
A/F = 8, so no bounded input of U_lim drives the prototype past V_max, and it reproduces
that paper's equations (6)-(8) and (10)-(12) from its matrices within 0.3 %
(`tests/test_peak.py`).

## Decision rules at the specification's stimuli

Ideal circuit, tau = 5, V_hi = 0.28 V, V_lo = 0.06 V (section `rules`).

| stimulus | rule | peak \|w\| (V) | largest error (% FS) | g changes (down/up) | g levels |
|---|---|---|---|---|---|
| sine of 0.9 U_lim, period 28 cycles | plain | 0.2037 | 3e-15 | 0 | 1 |
| sine of 0.9 U_lim, period 28 cycles | look-ahead | 0.2037 | 3e-15 | 0 | 1 |
| g steps, 1 to 1/8 and back | plain | 0.3026 | 3e-14 | 6 (3/3) | 4 |
| g steps, 1 to 1/8 and back | look-ahead | 0.2959 | 3e-14 | 6 (3/3) | 4 |
| bang-bang of 8 U_lim, holds of at most 15 cycles | plain | 0.4800 | 4e-14 | 57 (30/27) | 4 |
| bang-bang of 8 U_lim, holds of at most 15 cycles | look-ahead | 0.2931 | 4e-14 | 56 (29/27) | 3 |
| 8 U_lim held 10 tau (information) | plain | 0.4800 | 2e-14 | 3 (3/0) | 4 |
| 8 U_lim held 10 tau (information) | look-ahead | 0.3000 | 2e-14 | 2 (2/0) | 3 |

The expanded output is exact under both rules, since (3)-(4) hold whatever g does. What
separates them is the state: the plain rule takes w to 0.48 V, 1.6 V_max, on the bang-bang
input, so it is out. The look-ahead rule holds w at 0.2931 V. A long hold at g = 1/8 drives
w to exactly V_max.

One cycle of 8 U_lim at g = 1 moves w by b 8 U_lim = 8 V_max / tau = 0.48 V, and one Dec can
only halve the predicted state. The look-ahead rule therefore keeps w inside V_max only while
|a w + 0.48 V| stays below 2 V_max when such an input arrives at g = 1. After an Inc into g = 1
the state is at most 2 V_lo, which gives V_lo <= (2 V_max - 0.48 V) / (2 a) = 0.075 V before
comparator offsets. With V_lo at the earlier 0.11 V the bang-bang input drives w to 0.3254 V
(section `overshoot`, 20 seeds):

| tau | V_lo (V) | largest \|w\| over 20 seeds (V) | mean g changes |
|---|---|---|---|
| 5 | 0.11 | 0.3254 | 103.3 |
| 5 | 0.09 | 0.2949 | 100.7 |
| 5 | 0.075 | 0.2949 | 89.8 |
| 5 | 0.06 | 0.2949 | 65.9 |
| 7 | 0.11 | 0.2955 | 128.1 |
| 9 | 0.11 | 0.2958 | 154.2 |

An input step of 8 U_lim that meets a state above about 0.5 V_max at g = 1 still carries w past
V_max with any V_lo at tau = 5. The overload row's input starts from rest, so the row does
not see this case; a design that must meet it needs tau of 9 or more, or a quartering of the
state in one cycle. We note it as a limit of the block at tau = 5.

## Guard bands

V_hi = V_max - (3 sigma + the prediction error), and V_lo must satisfy both the hysteresis
condition 2 (V_lo + 3 sigma) < V_hi - 3 sigma and the overshoot condition above,
V_lo + 3 sigma <= 0.075 V (section `guard`). The look-ahead's own prediction error, from unit
mismatch at 18 um over 40 samples, is 0.130 mV.

| comparator sigma referred to w^ (mV) | V_hi (V) | largest V_lo, hysteresis (V) | largest V_lo, overshoot (V) |
|---|---|---|---|
| 2.0 | 0.293 | 0.138 | 0.069 |
| 3.0 | 0.290 | 0.132 | 0.066 |
| 4.0 | 0.287 | 0.126 | 0.063 |
| 5.0 | 0.284 | 0.120 | 0.060 |

With the comparator rows' 5 mV, V_hi = 0.28 V and V_lo = 0.06 V. The overshoot condition,
not the hysteresis, sets V_lo. The model's defaults are these two values.

## Offset scheme and the error budget

The op-amp offset acts in three ways: through the summing node on every charge (none),
through the output that C, Bd and the comparators sample (cds, the second review's case 2),
or only as the residual of its storage (ios). Input offset storage needs a phase phi1a in
which the op-amp is closed in unity gain through a storage capacitor in series with its
inverting input, B floats and keeps its charge, F and B3 are reset and A samples u. In phi1b
B is back in feedback, the output is vcmo + w, and C, Bd and the comparators sample it. phi2
integrates as before. The residual is the offset over the op-amp's gain plus the charge that
the storage switch leaves on the storage capacitor over its value.

We take as plausible at each corner: an op-amp offset of 15 mV (3 sigma against the op-amp's
5 mV row), an ios residual of 0.5 to 0.6 mV (about 1 fC on 2 pF), 0.20 to 0.30 fC left on the
summing node each cycle by nfet switches with half-size dummies, and a gain of 70 to 78 dB.
None of these has been measured on a drawn circuit yet. Largest |x^ - x| over the sine, the
g steps and the bang-bang input, in % of FS, with F = 659 fF (section `budget`):

| corner | scheme | offset | injection | gain | all three |
|---|---|---|---|---|---|
| tt | none | 13.075 | 0.101 | 0.034 | 12.971 |
| tt | cds | 6.471 | 0.101 | 0.034 | 6.408 |
| tt | ios | 0.440 | 0.101 | 0.034 | 0.379 |
| ss_cold | ios | 0.528 | 0.126 | 0.024 | 0.442 |
| ss_hot | ios | 0.484 | 0.126 | 0.049 | 0.413 |
| ff_cold | ios | 0.528 | 0.126 | 0.031 | 0.445 |
| ff_hot | ios | 0.528 | 0.152 | 0.061 | 0.447 |

At the other corners the rows of none and cds repeat tt's offset column (13.075 and 6.471)
and differ only in injection and gain. The offset enters x^ up to 21 times without storage
(16 times in steady state at g = 1/8, more just after an Inc doubles a state that carries
it), and up to 10 times with cds. Only ios meets the budget, with about half of the 1 % left for mismatch and for what we
have not modelled.

## Unit size and mismatch

The kit's cap_mim_m3_1 draws its mismatch as sw_mm_cmim / sqrt(wc lc) with sw_mm_cmim =
4.7e-3 and wc = W + 0.15 um: 0.113 % for a 4 um unit and 0.026 % for 18 um. A probe outside
the project (two 4 um units, tt_mm, 40 seeds, plain ngspice deck) gave 0.151 % on their
ratio, which is sqrt(2) times 0.107 %. The figure assumed so far, 2.8 % / sqrt(W L), is six times more. The
signoff runs of samples set the same switches as tt_mm, so the kit's figure is what the
rows will see. 400 samples of each, the tt ios budget with the offset and the charge in all
four sign pairs, the charge on a unit of each size (section `mc`):

| coefficient | unit (um) | unit (fF) | sigma_u (%) | median error (% FS) | 99th percentile | samples over 1 % |
|---|---|---|---|---|---|---|
| kit, 0.47 % | 4 | 34 | 0.113 | 2.250 | 2.757 | 400 |
| kit, 0.47 % | 8 | 133 | 0.058 | 0.648 | 1.063 | 18 |
| kit, 0.47 % | 12 | 295 | 0.039 | 0.504 | 0.728 | 0 |
| kit, 0.47 % | 18 | 659 | 0.026 | 0.464 | 0.565 | 0 |
| assumed, 2.8 % | 12 | 295 | 0.233 | 0.723 | 1.453 | 64 |
| assumed, 2.8 % | 18 | 659 | 0.156 | 0.574 | 1.087 | 10 |
| assumed, 2.8 % | 20 | 812 | 0.140 | 0.566 | 0.988 | 3 |

With the kit's coefficient mismatch does not set the unit; the charge left on the summing
node does, through 8 q / F, and a unit of 12 um or more meets the budget. We keep 18 um: it
leaves margin for the injection that is not yet measured, and the op-amp's phi1 load, C/g of
8 units and Bd of 4, is then 7.9 pF, inside the 10 pF of its rows. caparray_ratio_mc (0.2 %)
is met at any of these sizes with the kit's coefficient.

## Time constant and cycle count

The transfer input is never shortened: about 14 tau + 10 cycles. At 2 s of CPU a cycle for
260 transistors, scaled to a block of 400 (section `cycles`):

| tau | B (units) | cycles | CPU-min for 45 runs |
|---|---|---|---|
| 5 | 4 | 80 | 185 |
| 7 | 6 | 108 | 249 |
| 9 | 8 | 136 | 314 |

Only tau = 5 leaves room in the 265 CPU-min of the transfer bench, so B = 4 units, F = 1 and
Bd = 4, 29 units in all.

## Single-ended or fully differential

A fully differential integrator doubles every capacitor (58 units, about 38 pF at 18 um),
doubles the switches and adds a common-mode loop, which takes the block well past 400
transistors at tau = 5. It rejects the common-mode part of the injected charge (0.10 to
0.15 % of FS above), but a mismatch offset stays differential and still needs storage. The
single-ended block with ios meets the budget with half of it to spare, so we stay
single-ended.

## The short-form input of the transfer bench

`tests/cases/transfer_short.csv` holds 80 cycles, written by `python3
doc/study_decision_rule.py write-short tests/cases/transfer_short.csv` (section `short`):

| cycles | segment |
|---|---|
| 0-1 | rest |
| 2-31 | overload: 8 U_lim from rest for floor(3 tau) = 15 cycles, then -8 U_lim for 15 |
| 32-47 | return to g = 1 at zero input (14 cycles in the model and 2 of margin) |
| 48-75 | g = 1 sine of 0.9 U_lim, one period of 28 cycles (5.6 tau) |
| 76-79 | rest |

In the model it reaches all four g levels with 4 steps down and 4 up, keeps |w| at 0.2894 V,
stays at g = 1 through the sine, and the sine takes |w| to 0.1983 V, past 0.6 V_max. Over 40
mismatch samples with the tt ios budget, its largest error is 0.526 % of FS and its largest
|w| 0.2907 V. The g-step rows need 3 steps down and 3 up in one run, which the overload and
return give.

## Not covered

- None of the error terms has been measured on a drawn circuit; the op-amp, the switches
  and the storage capacitor are still to be built, and their figures replace the plausible
  ones above.
- The comparators' kickback, the look-ahead network's own ratio errors and its gain k below
  1, and errors within a phase (settling, ringing in the gaps) are not in the model.
- The model does not clip the op-amp's output; a state past V_max is reported, not limited.
- Noise and the dynamic-range rows.
- The overshoot of an 8 U_lim step that meets a state above about 0.5 V_max at g = 1 (see
  above) is outside the rows' stimuli and stays a limit of tau = 5.
