# Dynamic model of the current cell

`temper dynamic` evaluates section III of *Mismatch and Dynamic Modeling of Current Sources in
Current-Steering CMOS D/A Converters: An Extended Design Procedure* for the simple cell at every
corner of the specification, or for a case file. It gives the two poles of a switching event,
the optimum charge ratio γ_X of (29), the settling times it predicts and, from the crossing
calibration, the D/DB skew of each γ_X. `temper compare-dynamic` makes that calibration from
transients of the switched array and holds the predicted settling times against ngspice at tt
and ss_hot. CI runs it as the stage compare-dynamic.

## Running the model

You run the model on the design with

```
make dynamic                 # or: temper dynamic
```

which takes the load from spec/fbdac4.toml, and g_m + g_mb of the switch and the capacitances
of node X and of the outputs from the record data/sg13g2_hv.json, at each corner of
signoff/fbdac4.limits.toml. The command prints a table with the corners as columns and the unit
of each figure in its row head. It holds P_o, P_X, the optimum γ_X of a one-unit and a
full-scale event, the one γ_X that serves all 32 events of the settle row, and the settling
times in ns with a verdict against the 250 ns of the settle row.

The skews come from a calibration written by `temper compare-dynamic --calibration FILE`. For the
design the command reads data/crossing_calibration.json when it exists, and a case reads only the
file given with `--calibration`. The skews are read from the charge reading of the rising 7→8
event (see Crossing calibration). The command prints γ_X at zero skew and the skew of each γ_X
above, and it prints the skew that it recommends, the skew of the common γ_X, with its known miss
(see Predicted against simulated settling). A corner that the file does not hold is shown as not
calibrated, and a γ_X that the calibrated skews do not reach is shown with the reason instead of
a value. A calibration file that cannot be read, or that holds a corner which is not a corner of
the specification, stops the command with a one-line error.

`--lines` prints the same figures as one `corner.name = value` line each, with the unit in the
name, for scripts. In that form `skew_common_ns` is the skew of the common γ_X, and a corner that
the file does not hold is printed as `corner.skew = not calibrated`.

## Model

After both gate edges of an event have finished, the output that gains the current and node X
of each switching cell relax as two poles:

| relation | what the tool evaluates |
|---|---|
| (28) | P_o = 1/(R_vg·C_o), C_o = C_vg + the drains of 15 switches, P_X = g_mSW/C_X and γ_X = v_xi·C_X/(v_oi·C_o) |
| (27) | v_o(t)/v_oi = (1 + B)·e^(−P_o t) − B·e^(−P_X t), B = γ_X·p/(p − 1), p = P_X/P_o, with the limit e^(−P_o t)(1 + γ_X P_o t) at p = 1 |
| (29) | the extremum of (27). The optimum γ_X is the one whose overshoot just reaches −M. |
| (30) | overshoot exists for γ_X < 0 when p ≤ 1, and for γ_X < 1/p − 1 when p > 1 |
| (31) to (33) | the cascoded cell, with P_Y = g_mCAS/C_Y and γ_Y |

The settling time is the last time |v_o/v_oi| exceeds M, found on a grid of 4 000 points over
30 time constants of the slower pole and refined by bisection (60 steps). An n-unit event settles
to 1 % of one unit, so its bound is M = 0.01/n of its step. γ_X does not depend on n, so the
block has one crossing skew for all events, and the tool picks the γ_X that gives the least worst
settling time over the 32 events of the settle row.

The γ_X of an event is set by the D/DB skew of its switch pairs. A skew is the turn-off edge less
the turn-on edge, each taken at the 50 % point of its input edge and in both code directions, so
a negative skew leaves both switches off for a moment. Every skew in the tool's options, prints
and documents has this meaning.

The load is the integrator input of spec/fbdac4.toml, R_vg = 1/(2π·20 MHz·2 pF) = 3.98 kΩ and
C_vg = 2.5 pF. g_mSW and C_X come from the record at each device's own size and bias
(*Characterisation of the hv MOS devices*, section Small-signal values of the cell devices).
g_mSW is g_m + g_mb of the switch at the source-to-bulk voltage of X at the optimum bias of (10),
because X is the switch's source and its bulk sits at VDD. C_X holds the drain junctions and
gate-drain overlaps of both CS halves, the source junction and the whole gate-source capacitance
of the on switch, and the source junction and overlap of the off switch. Wiring is not included.

### Where the reading differs from the print

- (27) prints v_ot for v_oi.
- (29) prints the exponent as p/(1 − p). The extremum of (27) is γ_X·p·X^(p/(p−1)), with X the
  printed argument of the logarithm, which a brute search of (27) confirms to six digits.
- (30) prints γ_X < p − 1 for p > 1. (27) overshoots only for γ_X < 1/p − 1, which a grid search
  of zero crossings confirms.
- (32) says that it follows from (30), where (31) is meant.
- (33) closes its bracket after the first term. The prefactor multiplies all three terms, so
  that the cascode term is zero at t = 0.

tests/test_dynamic_model.py holds (27) and (33) against Runge-Kutta integrations of the node
equations, the settling finder against constructed waveforms, and the optimum against a brute
scan in both directions.

## Figures of the provisional sizing

The figures of the two tables below are of the provisional sizing (CS W 6 µm as two halves of
3 µm, L 30 µm, switches W 1 µm L 1 µm). They come from `temper dynamic` on commit 3082f5e
(2026-12-22), with the calibration file committed there. A run on commit 34967bb (2026-12-23)
prints the same figures.

The array is now drawn at the procedure's sizing, a CS of W 1.57 µm as two halves of 0.785 µm and
L 21.175 µm with switches of W 1 µm L 0.5 µm ([Design procedure of the current
cell](procedure.md)). At that sizing `temper dynamic` on commit d7fc7f1 (2026-12-23) gives C_X of
2.44 to 2.52 fF, P_X/P_o of 15.7 to 21.9 and a common γ_X of −0.937 to −0.955. The worst
settling at the common γ_X is 2.97 to 4.12 ns and at γ_X = 0 it is 72.9 ns. The skew of the
common γ_X is −10.14 ns at ss_hot, −10.15 ns at fs_hot, −10.57 ns at sf_cold, −10.68 ns at tt and
−11.02 ns at ff_cold. The block has one skew, which `temper size` writes into the sizing file as
−10.142 ns, the largest of the five, so that every other corner sits on the slow side of its
optimum.

| figure | tt | ss_hot | fs_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|
| C_X (fF) | 5.55 | 5.58 | 5.53 | 5.59 | 5.61 |
| g_m + g_mb of the switch (µS) | 3.84 | 3.16 | 3.17 | 4.47 | 4.56 |
| C_o (pF) | 2.507 | 2.507 | 2.507 | 2.506 | 2.507 |
| P_o (10⁸ rad/s) | 1.003 | 1.002 | 1.003 | 1.003 | 1.003 |
| P_X (10⁸ rad/s) | 6.91 | 5.66 | 5.74 | 7.98 | 8.13 |
| P_X/P_o | 6.90 | 5.64 | 5.72 | 7.96 | 8.10 |
| boundary (30) | -0.855 | -0.823 | -0.825 | -0.874 | -0.877 |
| γ_X optimum, one unit (M = 1 %) | -0.880 | -0.853 | -0.855 | -0.897 | -0.899 |
| γ_X optimum, 15 units (M = 1/1500) | -0.857 | -0.826 | -0.828 | -0.877 | -0.879 |
| t_s at γ_X = 0, one unit (ns) | 45.9 | 45.9 | 45.9 | 45.9 | 45.9 |
| t_s at γ_X = 0, 15 units (ns) | 72.9 | 73.0 | 72.9 | 72.9 | 72.9 |
| common γ_X for the 32 events | -0.857 | -0.826 | -0.828 | -0.877 | -0.879 |
| worst t_s at the common γ_X (ns) | 9.1 | 11.0 | 10.9 | 7.9 | 7.8 |
| v'_xi that gives it, per unit (mV) | -308 | -295 | -299 | -313 | -313 |

| calibrated figure | tt | ss_hot | fs_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|
| γ_X at zero skew | -0.085 | -0.080 | -0.081 | -0.086 | -0.086 |
| skew of the least γ_X (ns) | +1 | +1 | +1 | +0.5 | +1 |
| the least γ_X | -0.049 | -0.034 | -0.036 | -0.054 | -0.046 |
| skew of the one-unit optimum (ns) | -9.45 | -8.86 | -8.87 | -9.89 | -9.49 |
| skew of the full-scale and common optimum (ns) | -9.19 | -8.54 | -8.56 | -9.67 | -9.26 |

The common optimum moves by 1.1 ns of skew over the corners, far more than the width of the
full-scale optimum (see Predicted against simulated settling), so one fixed skew cannot sit at
the optimum at every corner. At the procedure's sizing it moves by 0.88 ns.

P_X is five to eight times P_o here, because node X holds only about 5.6 fF. At γ_X = 0 every
event settles at P_o alone, 46 ns for one unit and 73 ns for 15, measured from the end of the gate
edges. The optimum for the full-scale event lies just past the boundary of (30), and it needs X
to start about 0.3 V above its final voltage, which only a gap with both switches off gives. Such
a swing is far outside the small-signal model, so the calibration reads γ_X from the charge that
X hands on rather than from C_X·v_xi.

## Crossing calibration

The calibration runs the single-unit events 7→8 and 8→7 of the switched array at skews from
−16 to +4 ns in steps of 0.5 ns, with 1 ns gate ramps (0 to 100 %), vout 1.65 V (the crossing
row's level) and VSWON at the gate level of (10) for the corner, 1.731 V at tt, 1.644 V at
ss_hot, 1.676 V at fs_hot, 1.861 V at ff_cold and 1.639 V at sf_cold. CI calibrates tt and
ss_hot, the corners it compares, and `make crossing` all five. t0 is the end of the later edge,
where (27) starts.

γ_X is read in two ways. The first is (28) as printed, v_xi·C_X/(v_oi·C_o) with v_xi read from
node X at t0 and C_X from the record. The second is the charge balance of the receiving output.
The area of (27) from t0 on is (1 + γ_X)/P_o whatever P_X is, so

γ_X = P_o·∫ v_o(t)/v_oi dt − 1, from t0 on,

counts the charge that X hands to the output after t0 without a small-signal C_X. The tool takes
this second reading for its settings, because the two disagree where the optimum lies.

![v'_xi and γ_X against the skew, both directions, tt and ss_hot](dynamic-model/crossing.png)

The committed curve and data/crossing_calibration.json, which holds all five corners, are of the
procedure's sizing. They were written by `make crossing` in commit 0c0c915, and a run of
`make crossing` on commit d7fc7f1 (2026-12-23) writes them again with VSWON up to 0.14 mV apart
and the same block skew. The figures of the tables of this section and the next are of the
provisional sizing and come from `make crossing` on commit 34c50a2 (2026-12-22). Some points of
that curve are given below.

| skew (ns) | v'_xi tt (mV) | γ_X tt, (28) | γ_X tt, charge | v'_xi ss_hot (mV) | γ_X ss_hot, (28) | γ_X ss_hot, charge |
|---|---|---|---|---|---|---|
| −16 | −354.2 | −1.022 | −1.535 | −233.9 | −0.568 | −1.457 |
| −12 | −279.5 | −0.779 | −1.126 | −219.4 | −0.531 | −1.119 |
| −10 | −243.2 | −0.652 | −0.931 | −209.1 | −0.505 | −0.950 |
| −8 | −208.4 | −0.533 | −0.753 | −193.8 | −0.467 | −0.780 |
| −4 | −130.4 | −0.310 | −0.429 | −124.7 | −0.302 | −0.436 |
| −2 | −80.8 | −0.191 | −0.263 | −75.5 | −0.183 | −0.261 |
| 0 | −24.2 | −0.058 | −0.085 | −21.5 | −0.053 | −0.080 |
| +1 | −16.3 | −0.042 | −0.049 | −11.4 | −0.031 | −0.034 |
| +4 | −24.1 | −0.073 | −0.086 | −13.8 | −0.043 | −0.050 |

You read the curve as follows.

- A gap stores the CS current on X. The charge reading grows by very nearly I_u for each
  nanosecond of gap, so its slope, γ_X·C_o·v_oi against the skew from −3 to −1 ns, is a second
  calculation of the calibration. The run gives 202.5 nA at tt and 205.6 nA at ss_hot against
  200 nA, and `temper compare-dynamic` fails when the slope is more than 15 % off I_u. A
  calibration with its sign or frame swapped gives −200 nA. At the procedure's sizing the slope
  reads 76 nA at tt and 130 nA at ss_hot, because in a gap of 1 to 3 ns node X, with only 2.5 fF,
  rises far enough for the CS to leave saturation. Both are listed misses of the comparison, so
  a swapped sign would print as a miss as well.
- The reading of (28) falls behind the charge as the gap grows, to two thirds of it at tt and to
  less than half at ss_hot. As X rises, the CS leaves saturation (at ss_hot v'_xi stops near
  −230 mV) and the junctions of X grow, so the charge no longer follows C_X·v_xi.
- γ_X = 0 cannot be reached. An overlap leaves X above its final value at the end of the later
  edge, because the rising gate of the switch that turns off pushes X up. The least |γ_X| is
  0.049 at +1 ns at tt and 0.034 at ss_hot, and it changes little with a longer overlap. The
  test suite keeps the case with the edges swapped as a listed miss (a strict xfail).
- The two code directions agree to 0.01 mV in v_xi and 0.001 in γ_X at every skew and at every
  corner, so one skew serves rising and falling codes.

## Predicted against simulated settling

`temper compare-dynamic` runs the 7→8 and the 0→15 event at two settings at tt and at ss_hot,
the corner with the least g_m of the switch and so the slowest P_X. The zero setting is the skew
of least |γ_X|. The optimum setting is the skew at which the calibration reaches the optimum γ_X
of (29) for the event's bound. i(∞) comes from a DC operating point at the new code, and the
transient runs at reltol 1e-6 and abstol 1e-15 A, both far below 0.01·I_u = 2 nA. Settling times
count from t = 0, the 50 % point of the first input edge, so a prediction is the end of the later
edge plus the time of (27).

The time at the optimum falls to its least and then jumps, because a γ_X just past the optimum
leaves an overshoot outside the band. For the full-scale event a γ_X 0.01 short of the optimum
leaves a tail of 1 % of the step against a bound of 0.07 %, so the optimum is narrower than
0.1 ns of skew. The comparison therefore also scans ngspice around the predicted skew (±1.5 ns in
steps of 0.25 ns, then ±0.25 ns in steps of 25 ps around the coarse least) and holds the least
time it finds, and where it finds it, against the prediction.

| check | tolerance | reason |
|---|---|---|
| zero setting, time | 10 % | P_o alone sets it, and C_o is known to 0.3 % |
| least time near the optimum | 35 % | P_X sets it, and the discharge of a 0.3 V excursion of X is not small-signal |
| skew of that least | 1 ns | about 0.09 in γ_X on the calibration's slope |
| time at the predicted skew | 35 % | as above |
| ordering | strict | at the predicted skew ngspice must settle before the zero setting |
| charge slope | 15 % | against I_u, once a corner |

The figures below come from the same run of `make crossing` as the curve (times in ns).

| corner, event | zero: skew, γ_X | zero: predicted | zero: ngspice | optimum: skew, γ_X | optimum: predicted | ngspice at that skew | ngspice least, at skew |
|---|---|---|---|---|---|---|---|
| tt, 7→8 | +1, −0.049 | 46.84 | 47.44 | −9.45, −0.880 | 15.19 | 21.68 | 14.65 at −10.00 |
| tt, 0→15 | +1, −0.049 | 73.85 | 74.37 | −9.19, −0.857 | 18.81 | 54.12 | 18.85 at −9.77 |
| ss_hot, 7→8 | +1, −0.034 | 47.01 | 47.49 | −8.86, −0.853 | 15.66 | 18.80 | 15.49 at −9.31 |
| ss_hot, 0→15 | +1, −0.034 | 74.02 | 74.51 | −8.54, −0.826 | 20.07 | 52.28 | 20.72 at −9.02 |

Every zero setting lies within 1.3 % of its prediction, every least time within 3.6 %, every
least lies 0.45 to 0.58 ns of gap beyond the predicted skew, and the ordering holds in all four
rows. The run prints PASS dynamic settling.

Three checks fail and are listed as misses of the comparison, so they print as MISS and do not
fail CI. They are the time at the predicted skew for tt 7→8 (21.7 against 15.2 ns), tt 0→15 (54
against 19 ns) and ss_hot 0→15 (52 against 20 ns). The calibration puts the optimum about 0.5 ns
of gap short of ngspice's least, which is a γ_X about 0.05 too shallow, and the full-scale
optimum is far narrower than that. Part of the shortfall is P_X. The same run fits the relaxation
of X after t0, and at gaps of 8 to 12 ns it gives 8.2 to 8.8·10⁸ rad/s against 6.9·10⁸ from the
record at tt, and 6.1 to 6.2·10⁸ against 5.7·10⁸ at ss_hot. At tt, p = 8.27 would move the
optimum γ_X from −0.880 to −0.901, less than half of the 0.05. The block's one skew therefore
cannot sit at the full-scale optimum, and the procedure chooses it on the slow side of the cliff
at every corner, as the skew nearest zero of the five corners' common optima.

At the procedure's sizing the misses remain for the 0→15 event, which settles at its predicted
skew in 38.4 ns at tt and 46.2 ns at ss_hot against 14.6 and 14.8 ns predicted (`make crossing`
on commit d7fc7f1, 2026-12-23). The 7→8 event there meets the time at its predicted skew at both
corners.

The output that loses the current is not helped by any skew. It decays with P_o alone from its
own edge and settles at 47 ns for 7→8 and 74 ns for 0→15 in every row (the `other` figures of
the print). The optimum skew shortens only the receiving output, so a settle bench that judges
both outputs will read the 0→15 event at about 74 ns whatever the skew.

## Switching events in ngspice

`make transient` (`temper transient`) runs the 7→8 and 0→15 events of the switched array at tt
into the integrator load model (benches/load_model.sp, one file that every deck includes), with
vout 1.65 V, VSWON 1.73 V and gate ramps of 1 ns (0 to 100 %). Each changing gate is driven from
the rail of its new state, as its driver is. A gate that turns on is driven from VSWON, and one
that turns off from VDD. v_xi and v_oi are the deviations of V'_X and V'_O at the end of the later
edge, in the frame V' = VDD − V. The figures of this section and the next come from
`temper transient` on commit 64e67a9 (2026-12-22). A run of `make transient` on commit 34967bb
(2026-12-23) prints the same figures.

| event | skew (ns) | receiving output settles (ns) | other output settles (ns) | v_xi (mV) | γ_X from the fitted poles |
|---|---|---|---|---|---|
| 7→8 | −2 | 46.44 | 47.22 | −80.8 | −0.179 |
| 7→8 | −1 | 46.71 | 47.22 | −52.9 | −0.121 |
| 7→8 | 0 | 46.86 | 47.21 | −24.2 | −0.057 |
| 7→8 | +1 | 47.44 | 47.88 | −16.3 | −0.043 |
| 7→8 | +2 | 47.71 | 48.37 | −20.8 | −0.057 |
| 0→15 | −2 | 73.37 | 74.14 | −80.7 | −0.178 |
| 0→15 | −1 | 73.64 | 74.14 | −52.7 | −0.120 |
| 0→15 | 0 | 73.79 | 74.14 | −24.1 | −0.057 |
| 0→15 | +1 | 74.37 | 74.81 | −16.3 | −0.042 |
| 0→15 | +2 | 74.64 | 75.29 | −20.8 | −0.056 |

A fit of the relaxation of X after the edges gives P_X of 6.9 to 7.4·10⁸ rad/s and C_X of 5.2 to
5.55 fF with ngspice's own g_m + g_mb of 3.84 µS. That is a second calculation of the model's
inputs, against C_X 5.55 fF and P_X 6.91·10⁸ rad/s from the record at tt.

## Disturbance of VBP and VSWON

The same run measures how far the 0→15 event at skew 0 moves the two bias nodes, and how long the
output error that this causes stays above 0.01·I_u. Each run with a node left free is set against
a run that holds the node at its operating point by a 1 S transconductance switched on after the
op, and the error is the difference of the two output currents. The runs last 20 µs, three time
constants of the 6.6 µs pole of the VBP bus.

VSWON is fed by a replica branch in these runs, a CS half on VBP into a diode-connected replica
switch (W 0.3 µm, L 10 µm) with a 100 nA bench sink. It sets VSWON to 0.888 V, where the on
switch keeps 0.43 V of |V_DS| against 0.14 V of V_DSsat at vout 1.65 V. A capacitor, where there
is one, is placed from VSWON to VDD, the rail its level is referred to. The 15 gates that turn on
put about 65 fC into VSWON (the move times the capacitor gives 63 to 66 fC from 1 to 100 pF), and
the 15 that turn off take theirs from VDD.

| free node | capacitor to VDD | VBP moves (mV) | VSWON moves (mV) | error below 0.01·I_u from (ns) |
|---|---|---|---|---|
| VBP, ideal VSWON | | 0.150 | | 3.55 |
| VBP, VSWON held on the replica | | 0.150 | | 3.58 |
| VSWON | none | | 2082 | not settled, 2.8 nA at 20 µs |
| VSWON | 0.1 pF | | 512 | 84.1 |
| VSWON | 1 pF | | 63.3 | 49.9 |
| VSWON | 3 pF | | 21.6 | 38.5 |
| VSWON | 10 pF | | 6.54 | 26.3 |
| VSWON | 30 pF | | 2.19 | 15.3 |
| VSWON | 100 pF | | 0.66 | 0 |
| VBP and VSWON | 30 pF | 0.152 | 2.19 | 18.4 |

VBP needs no decoupling beyond its own gate load. Its 0.15 mV move costs less than 0.01·I_u
after 3.6 ns, and the error stays below the bound for the rest of the 20 µs. VSWON is the node
that matters. The charge of the turning-on gates reaches the outputs through the X nodes and the
load's 10 ns pole. A VSWON step of 2.2 mV settles in 15.3 ns and one of 6.5 mV in 26.3 ns, so
the step must stay below a few millivolts for the error to settle within 20 ns. With this replica
that takes 30 pF to VDD, the least value of the list that does it.

The replica branch is not a usable generator. Its level sits between two current sources, the CS
half and the sink, so only their output conductances return the injected charge. With no
capacitor VSWON rises by 2.08 V and the error is still 2.8 nA at 20 µs. The 20 µs runs cannot
show VSWON relaxing on this branch, nor the shift that the average driver charge makes in steady
operation. The block therefore needs a VSWON generator with a low output resistance, whose bias
exceeds the clock rate times 65 fC, before its decoupling can be chosen. The figures that carry
over to any generator are the 65 fC that a full-scale event puts into VSWON and the step of a few
millivolts that the outputs tolerate.

## Case files

Without `--case`, the command reads the design where it lies (see Running the model). A case
file gives these inputs itself, in TOML, for one corner, and tests/cases/dynamic_simple.toml is
an example. A key that is missing, unknown, or not a positive finite number stops the command
with a one-line error that names the file and the key.

| key | meaning |
|---|---|
| `corner` | name that the printed figures carry (letters, digits and underscores) |
| `iunit_na` | unit current, nA |
| `units` | unary cells of the DAC |
| `c_dac_out_ff` | the DAC's own capacitance at each output, fF |
| `c_x_ff` | capacitance of node X, fF |
| `gm_sw_us` | g_m + g_mb of the on switch, µS |
| `[load]` `unity_gain_hz`, `c_int_pf`, `c_par_pf` | the integrator input as in spec/fbdac4.toml, R_vg = 1/(2π·f_u·C_int) and C_vg = C_int + C_par |

## Not covered

- The comparison runs at tt and ss_hot only, on the schematic switched array with ideal gate
  ramps. The other three corners, the 15→0 event, the real drivers and the extracted cell are not
  compared.
- The cascoded cell's (31) to (33) are evaluated by the model and tested against integrations of
  its node equations, but not held against ngspice.
- The VSWON generator is a bench stand-in, and the disturbance runs are made at tt only.
