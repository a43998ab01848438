# Static model of the current cell

`temper static` evaluates section II of *Mismatch and Dynamic Modeling of Current Sources in
Current-Steering CMOS D/A Converters: An Extended Design Procedure* for the two cells that the
tool compares, the simple cell (CS+SW) and the cascoded cell (CS+CAS+SW). It gives the accuracy
of a unit, the INL bound, the output resistance and the optimum gate biases at every corner of
the specification, and the saturation windows of the switch and cascode gates with the yield
of a cell. Equation numbers below are the paper's.

## Running the model

You run the model on the design with

```
make static                  # or: temper static --json build/static/fbdac4.json
```

which reads the sizing file, the characterisation record data/sg13g2_hv.json, the corners, the
output range of the sat row and the sigma_i limit of signoff/fbdac4.limits.toml, and the targets
of spec/fbdac4.toml (4 bits, INL 0.5 LSB at a yield of 0.99).

The command prints one table for each cell, with the corners as columns and the unit of each
figure in its row head. Output resistance is given in GΩ or MΩ. Every figure that a limit or a
target judges carries a verdict, met or not met, with its margin:

| figure | judged against |
|---|---|
| σ_I/I of a unit | the sigma target of the case and the bound of (3) |
| mid-code INL | the INL bound in LSB |
| window of (13) and the spare of the saturation window | zero |
| least margin at the optimum bias | the sat row's margin |
| R_out at each output level | the minimum of the rout row |

The cell yield is printed without a verdict. A figure that the model cannot give at a corner is
marked in the table, and its reason is listed below the table. `--lines` prints the same figures
as one `corner.cell.name = value` line each, with the unit in the name, for scripts. `--json FILE`
also writes the figures to a file. To try other numbers, you write a case file with every input
(see Case files below) and run `temper static --case FILE`.

## The PMOS frame

The cell hangs from VDD, so every voltage is taken from VDD down, V' = VDD − V, and the paper's
NMOS relations then hold as printed. The least output headroom V'_o^min = VDD − vout_max is
1.0 V at tt, 0.7 V at the 3.0 V corners and 1.3 V at ff_cold. A gate bias that the model
prints is converted back to a node voltage from ground. The mapping is written once, in
temper/static/frame.py.

## Relations

| relation | what the tool evaluates |
|---|---|
| (2) | V_OD = √(2·I·L/(K'·W)) of each device at the unit current, with K' of that device |
| (1) | σ²_I/I² = (A_β² + 4A_VT²/V_OD²)/(2WL), with the pair constants of the record |
| extension of (1) | the kit's absolute spread of W and L, (σ_W/W_h)² + (σ_L/L)² per half, and a unit of two halves has half the variance of one half |
| inverse of (1), (2) | W and L that give a wanted σ_I/I at the present V_OD (aspect ratio from (2), area by bisection), and the V_OD that gives it at the present area by (1) alone |
| (3) | σ_I/I ≤ INL/(inv_norm(0.5 + Y/2)·√(2^(N−1))), with the end-point-fitted form (k(n−k)/n in place of 2^(N−1)) printed beside it |
| (6) | g_m = 2I/V_OD |
| (7) | r_ds = 1/(λI), λ = K_ds/(2L·√(V_DS − V_OD + φ_o)) |
| (4), (8) | R_out = g_mSW·r_dsSW·r_dsCS |
| (5), (9) | R_out = g_mSW·g_mCAS·r_dsSW·r_dsCAS·r_dsCS |
| (10) | V'_gSW = V_T^SW + (V'_o^min + V_OD^CS + V_OD^SW)/2 |
| (11) | V'_gCAS = V_T^CAS + (V'_o^min + 2V_OD^CS + 2V_OD^CAS − V_OD^SW)/3 and V'_gSW = V_T^SW + (2V'_o^min + V_OD^CS + V_OD^CAS + V_OD^SW)/3 |
| (13) | window_v = V'_o^min − ΣV_OD, which must not be negative |
| (12), (16) | edges of the SW gate window at the least headroom, V'_g^max = V'_o^min + V_T^SW (SW saturated) and V'_g^min = V_OD^CS + V_OD^SW + V_T^SW (CS saturated), each threshold at the switch's source voltage at that edge |
| (14) | the midpoint of the window |
| (17), (18) | σ of each edge, with the terms below |
| (19) to (21) | S available = half-window / max(σ), yield_SW = Φ(S) |
| (22) | yield of a cell = yield_SW⁴ |
| (23) to (25) | the two windows of the cascoded cell and their σ |
| (15) | CS area at the largest V_OD that a safety margin of 500, 300 or 150 mV allows, for the comparison of the paper's Fig. 4 |
| sizing rule | S from the count of bounds that the sat row judges (40 samples of 15 cells with 4 bounds each, missed together with a probability of 0.05), inv_norm(1 − 0.05/(40 · 15 · 4)) = 4.10, and each edge narrowed by the row's 50 mV, counted at the gate |

The constants of every device come from the record at that device's own drawn size and current
(*Characterisation of the hv MOS devices*, section Cell devices at their own geometry), K' and
V_T from (2), and K_ds and φ_o of (7). The switch and the cascode have their bulk on VDD, so
their threshold carries body effect, V_T = V_T0 + γ(√(2φ_F + V'_S) − √(2φ_F)), with V'_S their
source voltage from VDD down. At the optimum of (10) that source voltage follows without
iteration, because both devices then have the same margin, V'_X = (V'_o^min + V_OD^CS −
V_OD^SW)/2. At any other bias the tool solves V'_S = V'_g − V_T(V'_S) − V_OD by fixed-point
iteration with a bounded count. K_ds and φ_o of the switch and the cascode are interpolated in
the record's table at that source-to-bulk voltage, and they must be taken there, because a
reverse-biased bulk raises λ of both devices.

### Where the reading differs from the print

- (3) is printed with σ² on the left. The right-hand side scales as 1/√(2^(N−1)), which is the
  scaling of a standard deviation, and the σ² reading would allow σ_I/I of 26 % at 4 bits. The
  tool uses σ. INL here is the mid-code error of 2^(N−1) unit errors against the nominal unit,
  the definition that gives the variance 2^(N−1)σ². The paper's words ("free of offset and gain
  errors") fit the end-point INL, whose mid-code variance is k(n−k)/n·σ² = 3.73σ² at 4 bits, so
  that figure is printed beside it.
- (8) and (9) are printed with "=", but they follow from (4), (5) and (7), which are
  approximations, so they hold as "≈". The paper and the tool leave out the body transconductance
  of the switch and the cascode, whose bulks sit at VDD. At tt g_mb of the switch is about 0.4 of
  its g_m, so the exact leading term would be about 1.4 times larger.
- φ_o of (7) is the built-in potential in the paper, about 0.6 to 0.9 V. The fit to the kit's
  PSP models gives a small negative φ_o for every pmos length and bias. (7) then has no value
  where a device's margin V_DS − V_OD is below −φ_o, and the tool reports such a figure as
  missing, with the reason, and never as a number.
- (12) labels both edges of the SW window V_gSW^min and writes V_o^max in the upper edge. The
  upper edge is V_gSW^max, and the output that makes it tightest is the least headroom, V_o^min,
  as (13), (14) and (16) have it.
- (17) prints σ²_RL/R_L, which cannot be added to the relative σ of I. It reads σ²_RL/R_L². The
  term drops out here in any case, because the integrator's virtual ground holds the output.
- (17), (18) and (24) print A_VT²/(WL), the variance of a pair, where (1) has a single device.
  The tool reads the CS term of (18) as a pair, because the unit's gate comes from the master,
  so its overdrive moves with the difference of the two thresholds. The switch and the cascode
  terms are single devices, and the spread of the VSWON and VBC generators is added as a term of
  its own, an extension of the paper. Until the generators are designed, each is taken as one
  device of the size it biases, which gives the paper's pair variance back for the switch.
- (18) prints A_β²/(WL·K'²). A_β of (1) is relative, so the K'² is dropped.
- (23) prints the two windows as one chain of inequalities. They are two windows, and the SW
  lower edge and the CAS upper edge are the same condition, the cascode saturated, seen from
  either gate.
- The paper gives no exponent for the cascoded cell. The tool counts five conditions (either
  switch saturated, the cascode saturated with either switch on, and the CS saturated) and uses
  yield_SW⁵.

The other relations used here reconstruct as printed. Two numeric checks of the readings are in
tests/test_windows.py. One holds the edges and their σ at one point against the arithmetic, and
the other holds (22) against a Monte Carlo of four independent normal edges.

## Figures of the provisional sizing

The figures of this section and the next come from `temper static` on commit e2127a0
(2026-12-22). A run on commit 34967bb (2026-12-23) prints the same figures. The sizing is the
provisional one, with the CS W 6 µm as two halves of 3 µm and L 30 µm, the switches W 1 µm
L 1 µm and the cascode W 1 µm L 2 µm, all at 200 nA. The biases are the optimum of (10) or (11)
at the least headroom of each corner (vout 2.3 V).

| figure, simple cell | tt | ss_hot | fs_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|
| V_OD of the CS (V) | 0.281 | 0.355 | 0.351 | 0.236 | 0.239 |
| V_OD of the SW (V) | 0.115 | 0.146 | 0.144 | 0.097 | 0.098 |
| σ_I/I of a unit, (1) with W and L terms (%) | 0.257 | 0.208 | 0.210 | 0.302 | 0.299 |
| σ_I/I by (1) alone (%) | 0.249 | 0.198 | 0.200 | 0.295 | 0.292 |
| mid-code INL at Y = 0.99 (LSB) | 0.0187 | 0.0151 | 0.0153 | 0.0220 | 0.0218 |
| end-point INL at Y = 0.99 (LSB) | 0.0128 | 0.0103 | 0.0105 | 0.0150 | 0.0149 |
| V'_o^min (V) | 1.00 | 0.70 | 0.70 | 1.30 | 0.70 |
| window of (13) (mV) | 604 | 199 | 205 | 966 | 362 |
| VSWON of (10) (V) | 1.731 | 1.644 | 1.676 | 1.861 | 1.639 |
| margin of CS and SW at (10) (mV) | 302 | 99 | 103 | 483 | 181 |
| R_out at vout 1.0 V (GΩ) | 2077 | 806 | 804 | 2611 | 1519 |
| R_out at vout 1.65 V (GΩ) | 1582 | 580 | 579 | 2068 | 1126 |
| R_out at vout 2.3 V (GΩ) | 833 | 154 | 156 | 1318 | 475 |

| figure, cascoded cell | tt | ss_hot | fs_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|
| V_OD of the CAS (V) | 0.168 | 0.214 | 0.211 | 0.141 | 0.142 |
| window of (13) (mV) | 436 | -15 | -6 | 826 | 220 |
| VBC of (11) (V) | 1.886 | 1.723 | 1.753 | 2.086 | 1.731 |
| VSWON of (11) (V) | 1.515 | 1.494 | 1.527 | 1.583 | 1.490 |
| margin of each device at (11) (mV) | 145 | -5 | -2 | 275 | 73 |
| R_out at vout 1.0 V (TΩ) | 611 | no value | no value | 1570 | 198 |
| R_out at vout 1.65 V (TΩ) | 447 | no value | no value | 1193 | 142 |
| R_out at vout 2.3 V (TΩ) | 161 | no value | no value | 618 | 31 |

The worst σ_I/I is 0.302 % at ff_cold, half the 0.6 % of the sigma_i row, and (3) allows
6.86 % at 4 bits, INL 0.5 LSB and Y = 0.99 (10.0 % for the end-point INL). The INL bound is
therefore far from binding, and sigma_i decides the CS area. The inverse of (1) and (2) at the
present V_OD gives the area that just meets sigma_i (0.6 %/√(1 + 1/14) = 0.580 % for the row's
ratio), 48.9 µm² (W 3.13 µm, L 15.6 µm) at ff_cold, against the 180 µm² drawn. That figure
leaves no room for the spread of a 40-sample σ, which the procedure will add.

The simple cell keeps R_out of at least 154 GΩ (ss_hot, vout 2.3 V) against the 500 MΩ of
the rout row. Its window of (13) is narrowest at ss_hot, 199 mV, which leaves 99 mV to each
device before mismatch. With the provisional sizes the cascoded cell does not fit at ss_hot
and fs_hot. Its three overdrives add up to 15 and 6 mV more than the 0.7 V of headroom there,
and (7) then has no value for its output resistance.

## Saturation windows of the provisional sizing

The windows below are taken at the least headroom of each corner. VSWON is given as a node
voltage, so the switch's saturation edge is the low end of the window. The row's 50 mV is a
margin of |vds| − |vdss| at the switch's source, and counted at the gate it is
1 + γ/(2√(2φ_F + V'_X)) times wider, 71 mV at tt.

| figure, simple cell | tt | ss_hot | fs_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|
| VSWON at the SW edge (V) | 1.317 | 1.502 | 1.530 | 1.219 | 1.389 |
| VSWON at the CS edge (V) | 2.156 | 1.789 | 1.825 | 2.526 | 1.892 |
| midpoint of (14) (V) | 1.737 | 1.645 | 1.677 | 1.872 | 1.641 |
| σ of the SW edge, (17) (mV) | 6.59 | 6.59 | 6.59 | 6.59 | 6.59 |
| σ of the CS edge, (18) (mV) | 6.61 | 6.62 | 6.62 | 6.61 | 6.61 |
| half-window (mV) | 420 | 143 | 148 | 654 | 251 |
| needed, S_row·σ + the row's 50 mV at the gate (mV) | 98.5 | 100.2 | 99.9 | 97.3 | 97.7 |
| spare (mV) | 321 | 43 | 48 | 556 | 154 |
| CS area by (15) at 500 mV (µm²) | 21.9 | 885.7 | 830.7 | 24.5 | 251.7 |
| CS area by (15) at 300 mV (µm²) | 17.2 | 41.7 | 41.2 | 34.6 | 32.3 |
| CS area by (15) at 150 mV (µm²) | 19.8 | 19.1 | 19.0 | 44.9 | 20.7 |
| CS area by (21) with S_row (µm²) | 18.7 | 23.3 | 23.1 | 41.6 | 22.3 |

| figure, cascoded cell | tt | ss_hot | fs_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|
| half-window of the narrower window (mV) | 199 | -7 | -3 | 367 | 101 |
| σ of the shared SW and CAS edge (cascode saturated), (24) (mV) | 8.08 | 8.08 | 8.08 | 8.07 | 8.07 |
| σ of the CAS edge where the CS saturates, (24) (mV) | 4.70 | 4.70 | 4.70 | 4.69 | 4.69 |
| needed (mV) | 104.9 | 106.6 | 106.4 | 103.7 | 104.1 |
| spare (mV) | 94 | -114 | -109 | 263 | -3 |
| cell yield, yield_SW^5 | 1.0000 | 0.0002 | 0.0065 | 1.0000 | 1.0000 |

The simple cell keeps 43 mV to spare at ss_hot after the sizing rule, so its margin holds with
the S of 4.10 that the 2 400 bounds of the sat row need. Note that the edges here come from the
square law, whose V_OD of the CS is 70 mV above PSP's vdss, so the CS edge is conservative by
about that much. The cascoded cell does not fit at ss_hot and fs_hot with the provisional sizes.

The safety-margin rule (15) needs 850 to 890 µm² of CS at ss_hot with a margin of 500 mV, where
(21) with the sizing rule needs 23 µm². Past a V_OD of about 0.5 V the width term of the kit's
mismatch makes the area grow again, so a rule that allows a larger V_OD does not always give a
smaller area (tt at 300 and 150 mV).

## Comparisons with ngspice

Three commands hold the static model against ngspice runs of the schematic cells at tt. Each
prints its figures and a PASS or FAIL line for every point, and CI runs all three. The figures
below were checked against a run of each command on commit 34967bb (2026-12-23), which prints
the same figures.

### INL yield

`make compare-inl` (`temper compare-inl`) runs 40 ngspice operating points of the array
schematic cells/fbdac4_array.spice at tt with the kit's mismatch models, fixed seeds 7401 to
7440, every drain held 1.0 V below VDD and 200 nA sunk from VBP. Each unit current is taken
against the mean of its own sample, and the 600 errors form one pool. The INL bound is set by
(3) from the pool's σ, so that the comparison tests the relation and not the prediction of σ.
20 000 DACs are then drawn twice, once with Gaussian unit errors of that σ and once by drawing
each of the 8 mid-code units from the pool with replacement. A yield passes when it lies within
three binomial sigmas of its target.

| Y | INL bound (LSB) | Gaussian | resampled | tolerance |
|---|---|---|---|---|
| 0.90 | 0.01085 | 0.9048 | 0.9012 | ±0.0064 |
| 0.99 | 0.01698 | 0.9906 | 0.9910 | ±0.0021 |

The pool's σ is 0.233 %. Taken against each sample's own mean it is about √(14/15) of the
unit's own σ, so it is not a prediction of sigma_i. With the inv_norm_yield fault planted
(inv_norm(Y) in place of inv_norm(0.5 + Y/2)), the yields fall to 0.804 and 0.981 (Gaussian)
and the comparison fails, which signoff's fault check requires.

### Output resistance

`make compare-cell` (`temper compare-cell`) runs the unit cells cells/fbdac4_unit.spice and
cells/fbdac4_unit_cascoded.spice at tt with a master of two halves at 200 nA, the gate biases at
the model's optimum, the off switch's gate at VDD and OUTN at 1.65 V. An AC source of 1 V at
1 mHz on OUTP gives R_out = 1/|i|. The frequency is low enough that no capacitance of the cell
counts at these impedances. A point passes when the model lies within 1.5 times of ngspice,
so a factor of 2 either way fails.

| cell | vout (V) | model (TΩ) | ngspice (TΩ) | model/ngspice |
|---|---|---|---|---|
| simple | 1.0 | 2.08 | 1.75 | 1.18 |
| simple | 1.65 | 1.58 | 1.61 | 0.98 |
| simple | 2.3 | 0.833 | 1.05 | 0.79 |
| cascoded | 1.0 | 611 | 428 | 1.43 |
| cascoded | 1.65 | 447 | 532 | 0.84 |
| cascoded | 2.3 | 161 | 192 | 0.84 |

The arithmetic at one point, the simple cell at vout 2.3 V with the constants of the record at
tt, runs as follows.

- V_OD^CS = √(2 · 200 nA · 30 µm / (25.35 µA/V² · 6 µm)) = 0.2809 V, and
  V_OD^SW = √(2 · 200 nA · 1 µm / (30.05 µA/V² · 1 µm)) = 0.1154 V.
- At the optimum both margins are (1.0 − 0.2809 − 0.1154)/2 = 0.3019 V.
- g_mSW = 400 nA / 0.1154 V = 3.467 µS.
- For the CS, √(0.3019 − 0.0527) = 0.4992 and λ = 0.06472/(60 · 0.4992) = 2.161·10⁻³ /V, so
  r_dsCS = 1/(2.161·10⁻³ · 200 nA) = 2.314 GΩ.
- The switch's source sits 0.583 V below VDD, where the record's table gives K_ds
  0.04807 µm/V^½ and φ_o −0.0529 V. √(0.3019 − 0.0529) = 0.4990 and λ = 0.04807/(2 · 0.4990) =
  0.04817 /V, so r_dsSW = 103.8 MΩ.
- R_out = 3.467 µS · 103.8 MΩ · 2.314 GΩ = 0.833 TΩ, as the tool prints, against 1.05 TΩ from
  ngspice.

PSP's operating point of the switch at 200 nA and |V_SB| 0.5 V, close to the 0.583 V of this
point, gives g_m 2.74 µS and g_mb 1.12 µS (*Characterisation of the hv MOS devices*, section
Small-signal values of the cell devices). The square-law g_m is therefore 26 % high, and the
left-out g_mb makes up for part of it.

### Optimum switch bias

The same command sweeps the SW gate of the simple cell in 2 mV steps at tt, reads the margins
|vds| − |vdss| of a CS half and of the switch from PSP at each point, and finds where they are
equal. That gate voltage is compared with (10) at the same output.

| vout (V) | (10) (V) | ngspice equal margins (V) | difference (mV) |
|---|---|---|---|
| 1.65 | 1.286 | 1.360 | −74 |
| 2.3 | 1.731 | 1.809 | −77 |

The tolerance is 100 mV. The model's margins use the square-law V_OD, and ngspice's use PSP's
vdss. At tt these differ by 0.281 − 0.210 V on the CS and by 0.115 − 0.135 V on the switch,
which moves the equal-margin gate by about 1.3 · 0.091/2 = 59 mV, where 1.3 is the slope of the
gate against the switch's source with body effect. The tolerance allows that and 40 mV more for
the thresholds. A PMOS frame taken the wrong way round would move the gate by about 0.2 V and
fail. Note that (10) places the gate about 75 mV lower than ngspice's equal-margin point, which
leaves the switch with the larger margin in the real cell.

### Saturation yield

`make compare-sat` (`temper compare-sat`) holds (17), (18) and the yield of a cell against an
ngspice Monte Carlo of the switched array (cells/fbdac4_switched.spice: the array and its 15
switch pairs, with the gates on ports). At each of three stress points the supply is lowered and
the output raised until the window is a few mV wide, and VSWON is forced to its midpoint (14), so
both edges of every switch are narrowed together. The window's edges at a stress point come from
a nominal ngspice sweep of the unit cell (the VSWON at which the SW margin |vds| − |vdss| and the
CS margin reach zero), because the square law places them 20 to 70 mV off, several times their
σ. The model supplies the σ of each edge and the yield. The output is found by bisection (at most
40 steps) for a yield of 0.35, 0.42 and 0.49 by the correlated relation below, where a cell of
one switch in place of two moves the prediction by more than 0.2.

Each stress point then runs 40 samples (seeds 7441 to 7480) at codes 15 and 0. A cell is good
when its SW, its SWB and both CS halves are past their saturation edge at both codes. The cells
of a sample share VBP, so the spread of the measured yield comes from resampling the 40 samples
(2 000 resamples). The tolerance is three of those sigmas plus 0.03 for the model's stated
approximation, which covers the linearised spread of each edge and the CS that the two switches
of a cell share.

#### The two bounds of a switch share its threshold

(22) takes the four bounds of a cell as independent. They are not, because node X sits |V_GS| of
the switch above VSWON. A switch whose V_T is higher than the mean moves X away from VSWON, so its
own margin grows by as much as the CS margin shrinks. The VSWON generator moves both edges of
every switch the same way as well (at the stress points it is forced and adds nothing). The two
switches of a cell have their own thresholds and are independent.

The tool therefore extends (22) for the simple cell. The upper and lower margins of one switch
are taken as normal, with the half-windows h_u and h_l as means, σ_u of (17) and σ_l of (18), and
the correlation

ρ = −(σ²_VT,SW + σ²_VSWON) / (σ_u · σ_l),

the variance that both edges carry over the product of their σ. Both bounds hold with the
bivariate normal probability Φ₂(h_u/σ_u, h_l/σ_l; ρ). At ρ = 0 it is the product Φ·Φ of (22), and
at ρ = −1 it is Φ(h_u/σ_u) + Φ(h_l/σ_l) − 1. The yield of a cell is the product over its two
switches. temper/static/windows.py evaluates Φ₂ by 64-point Gauss-Legendre integration over the
correlation. The comparison judges the correlated relation and prints (22) beside it with its
bias, as point*_eq22 and point*_eq22_bias. `temper static` still prints only (22).

| VDD (V) | vout (V) | VSWON (V) | half-window (mV) | ρ | correlated | measured | tolerance | (22) | bias of (22) | one switch |
|---|---|---|---|---|---|---|---|---|---|---|
| 3.0 | 2.651 | 1.970 | 3.86 | −0.993 | 0.350 | 0.345 | ±0.093 | 0.399 | +0.054 | 0.591 |
| 2.9 | 2.550 | 1.869 | 4.38 | −0.993 | 0.424 | 0.417 | ±0.088 | 0.463 | +0.046 | 0.651 |
| 2.8 | 2.450 | 1.769 | 4.86 | −0.993 | 0.492 | 0.472 | ±0.093 | 0.521 | +0.050 | 0.701 |

The figures come from `make compare-sat WORKERS=3` on commit 5c33ce0, 2026-12-23, 57 s with three
ngspice workers. σ_u is 4.66 mV and σ_l 4.69 mV at every point. Every point passes, and the
correlated relation lies 0.004 to 0.020 above the measurement where (22) lay 0.046 to 0.054 above
it. Before the extension the comparison searched its points on (22) and measured 0.288, 0.368 and
0.443 against 0.350, 0.418 and 0.494 (commit b35b79e, same seeds and command).

The comparison also splits the failures by bound. ngspice reads each margin at the switch's source,
so the model's gate-referred σ and half-window are divided by the gate-per-source slope
1 + γ/(2√(2φ_F + V'_X)), 1.429 at V'_X = V_OD of the CS, where both edges of a window this narrow
sit. Note that the CS's own V_T term of (18), 0.49 mV in quadrature within the 4.69 mV, moves
the margin at the source directly and is divided by the slope as well, which understates that
term slightly.

| figure | 3.0 V | 2.9 V | 2.8 V |
|---|---|---|---|
| fail rate of the SW bounds, sw and swb | 0.203, 0.198 | 0.170, 0.165 | 0.145, 0.145 |
| fail rate of the CS bounds, cs15 and cs0 | 0.215, 0.202 | 0.192, 0.175 | 0.162, 0.160 |
| fail rate by (17) and (18) | 0.204, 0.205 | 0.173, 0.175 | 0.149, 0.150 |
| both bounds of one switch fail, SW and SWB | 0, 0 | 0, 0 | 0, 0 |
| both fail, correlated relation | below 10⁻¹⁵ | below 10⁻¹⁵ | below 10⁻¹⁵ |
| both fail, independent bounds of (22) | 0.042 | 0.030 | 0.022 |
| σ of the SW margins, sw and swb (mV) | 3.17, 3.13 | 3.17, 3.13 | 3.17, 3.13 |
| σ of the CS margins, cs15 and cs0 (mV) | 3.09, 3.10 | 3.09, 3.11 | 3.10, 3.11 |
| σ by (17) and (18) at the source (mV) | 3.26, 3.29 | 3.26, 3.29 | 3.26, 3.29 |
| mean of the sw and cs15 margins (mV) | 2.57, 2.43 | 2.92, 2.77 | 3.25, 3.09 |
| half-window at the source (mV) | 2.70 | 3.07 | 3.40 |
| correlation of a switch's two margins, SW and SWB | −0.993, −0.993 | −0.993, −0.993 | −0.993, −0.993 |
| correlation by the relation | −0.993 | −0.993 | −0.993 |
| correlation of sw with swb, and of cs15 with cs0 | −0.022, 0.001 | −0.022, 0.001 | −0.022, 0.001 |

Each bound fails as often as (17) and (18) predict, within 0.02, and the model's σ at the source
is 3 to 6 % above ngspice's. The two bounds of one switch never fail together in the 1 800 cells,
where independent bounds would have 2 to 4 % of the switches fail both. The measured correlation
matches the relation's to the third digit, and the two switches of a cell are uncorrelated. The
bias of (22) is therefore its independence, not a wrong σ.

The cascoded cell keeps yield_SW⁵. Its five conditions form a chain. The SW-saturated and the
CAS-saturated conditions share the switch's V_T and VSWON, the CAS-saturated and the
CS-saturated conditions share the cascode's V_T and VBC, the CAS-saturated conditions of the two
switches share the cascode, and the CS condition is common to both switches. A product of
bivariate yields does not describe that chain, so the tool gives no correlated yield for the
cascoded cell, and no Monte Carlo holds its yield_SW⁵.

The sizing procedure does not size on (22) or on the correlated relation. It takes S from the
count of bounds that the sat row judges at a corner, 40 samples × 15 cells × 4 bounds = 2 400, so
S = inv_norm(1 − 0.05/2 400) = 4.10, and narrows each bound by the row's 50 mV as well. The row
then fails with a probability of at most 2 400 · (1 − Φ(4.10)) = 0.05 by the union bound, which
holds whatever the correlation of the bounds. Because the two bounds of a switch never fail
together, the union bound is close to exact for this cell.

With the yield_sw_square fault planted (the cell yield taken as that of one switch, two bounds
in place of four), the search moves the outputs to 2.653, 2.553 and 2.452 V, and the comparison
measures 0.113, 0.165 and 0.253 against predictions of 0.350, 0.420 and 0.493. It fails at every
point and prints "FAIL sat yield: points [1, 2, 3]", which signoff's fault check requires
(`make compare-sat WORKERS=3` in a copy of commit 5c33ce0 with the patch applied, 2026-12-23).

The inv_norm_yield figures come from `make compare-inl` on a copy of commit 34967bb with the
fault's patch from tests/faults/ applied, 2026-12-23.

## Case files

Without `--case`, the command reads the design where it lies (see Running the model). A case
file gives every input itself, in TOML, and tests/cases/static_simple.toml and
static_cascoded.toml are examples. A key that the model does not know is refused, at every
level of the file, and so is a missing key or a value that is not a finite number. The command
then stops with a one-line error that names the file and the key.

| key | meaning |
|---|---|
| `kit` | must be `ihp-sg13g2` |
| `cell` | `simple` (CS+SW) or `cascoded` (CS+CAS+SW) |
| `bits`, `inl_lsb`, `yield` | resolution, INL bound in LSB and its yield, strictly between 0 and 1 |
| `sigma_target_rel` | wanted σ_I/I of a unit for the inverse of (1). The INL bound is used where it is tighter. |
| `iunit_na` | unit current, nA |
| `vdd_v`, `vout_min_v`, `vout_max_v` | supply and output range, V |
| `[body]` `gamma_sqrt_v`, `two_phi_f_v` | body-effect constants of the switch and cascode threshold |
| `[mismatch]` `a_vt_mv_um`, `a_beta_pct_um`, `sigma_w_nm`, `sigma_l_nm` | pair constants A_VT and A_β, and the per-device σ of W and L |
| `[cs]`, `[sw]`, `[cas]` `w_um`, `l_um`, `kprime_ua_per_v2`, `vt_v`, `kds_um_per_sqrt_v`, `phi_o_v` | each device's size and its constants of (2) and (7). `[cs]` also holds `halves`, and `[cas]` is read for the cascoded cell only. |
| `[bias]` `vswon_v`, `vbc_v` | switch gate voltage when on and cascode gate voltage (the latter only for the cascoded cell), V from ground |
| `[bias]` `sigma_vswon_mv`, `sigma_vbc_mv` | spread of the VSWON and VBC generators, mV (the latter only for the cascoded cell) |
| `[row]` `units`, `samples`, `margin_mv` | cells, Monte Carlo samples and least margin of the sat row, for the S that its count of bounds needs |

Zero is accepted for `sigma_w_nm`, `sigma_l_nm`, `sigma_vswon_mv` and `gamma_sqrt_v`. It gives
(1) without the W and L terms, an ideal VSWON generator and a threshold without body effect. A
negative value of these keys is refused, and every other number must be positive except
`phi_o_v`, which the kit's fits make negative. The output range must rise and stay below VDD.

## Misses

Every comparison point passes, so no point is listed as a miss. The following are weaknesses
of the model that stay open:

- (22) treats the four bounds of a cell as independent. In this cell the two bounds of a switch
  share its threshold, and the measured yield follows (2·yield_SW − 1)², 0.05 to 0.06 below
  (22) at the stress points. The sizing rule counts 2 400 independent bounds, which errs on the
  safe side for the same reason.
- The windows of `temper static` use the square law. The comparison takes its edges from a
  nominal ngspice sweep, so it holds the spread and the yield relation, not the square-law
  edges.
- (7) fits the pmos devices loosely, with rms residuals of 20 to 35 % over the drain range, and
  with a negative φ_o. Where a device's margin is below −φ_o the model has no value for R_out,
  which happens for the cascoded cell at ss_hot and fs_hot.
- The margins and the window of (13) use the square-law V_OD, which for the CS is 70 mV larger
  than PSP's vdss at tt. The saturation bench will judge vds − vdss, so the window is
  conservative for the CS and slightly optimistic for the switch.
- The comparisons run at tt only. The other corners are held by the same relations but no
  ngspice run of the unit cells there.
- g_mb of the switch and the cascode is left out, as the paper does.
