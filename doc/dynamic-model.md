# Dynamic model of the current cell

`temper dynamic` evaluates section III of *Mismatch and Dynamic Modeling of Current Sources in
Current-Steering CMOS D/A Converters: An Extended Design Procedure* for the simple cell at every
corner of the specification. It gives the two poles of a switching event, the optimum charge
ratio γ_X of (29) and the settling times it predicts. The crossing calibration and the
comparison with ngspice transients as a gate are not built yet. The transient runs of the
switched array that exist are reported below.

## Model

After both gate edges of an event have finished, the output that gains the current and node X
of each switching cell relax as two poles:

| relation | what the tool evaluates |
|---|---|
| (28) | P_o = 1/(R_vg·C_o), C_o = C_vg + the drains of 15 switches; P_X = g_mSW/C_X; γ_X = v_xi·C_X/(v_oi·C_o) |
| (27) | v_o(t)/v_oi = (1 + B)·e^(−P_o t) − B·e^(−P_X t), B = γ_X·p/(p − 1), p = P_X/P_o, with the limit e^(−P_o t)(1 + γ_X P_o t) at p = 1 |
| (29) | the extremum of (27); the optimum γ_X is the one whose overshoot just reaches −M |
| (30) | overshoot exists for γ_X < 0 when p ≤ 1, and for γ_X < 1/p − 1 when p > 1 |
| (31) to (33) | the cascoded cell, with P_Y = g_mCAS/C_Y and γ_Y |

The settling time is the last time |v_o/v_oi| exceeds M, found on a grid of 4 000 points over
30 time constants of the slower pole and refined by bisection (60 steps). An n-unit event settles
to 1 % of one unit, so its bound is M = 0.01/n of its step (design review R7). γ_X does not depend
on n, so the block has one crossing skew for all events, and the tool picks the γ_X that gives the
least worst settling time over the 32 events of the settle row.

The load is the integrator input of spec/fbdac4.toml, R_vg = 1/(2π·20 MHz·2 pF) = 3.98 kΩ and
C_vg = 2.5 pF. g_mSW and C_X come from the record at each device's own size and bias
(doc/characterisation.md): g_mSW is g_m + g_mb of the switch at the source-to-bulk voltage of X at
the optimum bias of (10), because X is the switch's source and its bulk sits at VDD. C_X holds the
drain junctions and gate-drain overlaps of both CS halves, the source junction and the whole
gate-source capacitance of the on switch, and the source junction and overlap of the off switch.
Wiring is not included.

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
equations, the settling finder against hand-built waveforms, and the optimum against a brute scan
in both directions.

## Figures of the provisional sizing

From `temper dynamic` on the tree committed with this document (2026-12-22):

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

P_X is five to eight times P_o here, because node X holds only about 5.6 fF. At γ_X = 0 every
event settles at P_o alone, 46 ns for one unit and 73 ns for 15, measured from the end of the gate
edges. The optimum for the full-scale event lies just past the boundary of (30), and it needs X
to start about 0.3 V above its final voltage, which only a gap with both switches off gives. Such
a swing is far outside the small-signal model, so the optimum of (29) is a figure to be held
against the crossing calibration, not a setting.

## Switching events in ngspice

`make transient` (`temper transient`) runs the 7→8 and 0→15 events of the switched array at tt
into the integrator load model (benches/load_model.sp, one file that every deck includes), with
vout 1.65 V, VSWON 1.73 V and gate ramps of 1 ns (0 to 100 %). The skew is the turn-off input
edge time minus the turn-on input edge time, the same for both code directions, so a negative
skew leaves both switches off for a moment. t = 0 is the 50 % point of the first input edge.
i(∞) of every event comes from a separate DC operating point at the new code (design review S1),
and v_xi and v_oi are the deviations of V'_X and V'_O at the end of the later edge, in the frame
V' = VDD − V. The run below was made on the tree committed with this section, 2026-12-22, 14 s on
8 cores.

| event | skew (ns) | receiving output settles (ns) | other output settles (ns) | v_xi (mV) | γ_X |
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
inputs: the record gives C_X 5.55 fF and P_X 6.91·10⁸ rad/s at tt. The γ_X of each run put into
(27) gives settling times within 0.1 to 1.2 ns of ngspice, counted from the end of the edges.

Two things stand out. v_xi is negative at every skew from −2 to +2 ns, because the off switch's
gate, still rising at the end of the edges, pushes X up even when the switches overlap. So γ_X = 0
cannot be reached by skew in this cell, and the sign of v_xi does not reverse with the skew
(tests/test_transient.py keeps that case as a listed miss). And the output that loses the current
is not helped by any skew: it decays with P_o alone and settles last in every event, 74 to 75 ns
for 0→15.

With VBP left on the master diode instead of held, the 0→15 event moves VBP by 0.150 mV, and the
output error that this causes stays below 0.01·I_u from 3.55 ns on. The 500 ns run cannot show a
drift on the 6.6 µs pole of the VBP bus (design review S1).

## Not built yet

- The crossing calibration over the skews that reach the optimum γ_X (a gap of about 16 ns gives
  v_xi of −354 mV, far outside the small-signal model), its curve as a plot, and the choice of
  the block's skew.
- The comparison command that holds predicted against simulated settling times at γ_X zero and at
  the optimum, at tt and at the slowest corner, as a CI stage.
