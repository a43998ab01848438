# Design procedure of the current cell

`temper size` sizes the unit current cell of fbdac4 by the design procedure of section IV (Fig. 9)
of *Mismatch and Dynamic Modeling of Current Sources in Current-Steering CMOS D/A Converters: An
Extended Design Procedure*. It sizes the simple cell (CS+SW), which is drawn, and the cascoded
cell (CS+CAS+SW), which is reported for comparison. The σ target comes from the sigma_i row, the
saturation window from the kit's PSP saturation voltage vdss, and the CS area from (1). R_out,
settling and idd are then checked, and the result is written to design/fbdac4.sizing.json, from
which the netlists and the array layout are built. Equation numbers below are the paper's.

## The sizing

The procedure gives the simple cell below. Every unit and the master have the same CS, each drawn
as two parallel halves.

| device | W (µm) | L (µm) | note |
|---|---|---|---|
| CS of a unit | 1.57 (two halves of 0.785) | 21.175 | 33.24 µm², W/L 0.0741 |
| CS of the master | 1.57 (two halves of 0.785) | 21.175 | its own entry of the sizing file |
| SW and SWB | 1 | 0.5 | |

The binding row is sat_margin. Its window is narrowest at ss_hot, where 0.3 mV is left after the
sizing rule. σ/I of a unit is largest at ff_cold, 0.4897 % against the target of 0.4900 %. The CS
is 5.4 times smaller than the provisional unit of W 6 µm × L 30 µm (180 µm²), and the array's
bounding box is 4 489 µm² against 11 394 µm² at that size
([fbdac4_array: the unit-source array](fbdac4_array.md)).

The cascoded cell opens its windows at 3.0 V only with wide switches and cascodes and a CS of
278.7 µm², 8.4 times the simple cell's. The simple cell meets every row that the procedure
checks, so the simple cell is drawn.

Every figure of this guide comes from `temper size` on commit d7fc7f1 (2026-12-23), unless another
run is named where the figure is given. That run wrote the committed sizing file and the committed
plot byte for byte.

## Running the procedure

You run the procedure with

```
make size      # or: temper size --plot doc/procedure/area.png
```

It takes about 9 s (8.7 s for `temper size` and 10.1 s for `make size` on the commit above, with
8 CPUs) and runs no ngspice, because every kit figure it needs is in the characterisation record.
The command reads the following files.

| file | what the procedure takes |
|---|---|
| spec/fbdac4.toml | bits, I_u, the INL bound and its yield, the integrator load, and the VSWON generator's spread (3 mV), systematic error (25 mV) and current (0.45 µA) from `[vswon]` |
| signoff/fbdac4.limits.toml | the corners, and the rows sigma_i (0.6 %, 40 samples), sat_margin (50 mV, 40 samples, vout 1.0 and 2.3 V), rout (500 MΩ at 1.0, 1.65 and 2.3 V), settle (250 ns) and idd (3.8 µA) |
| data/sg13g2_hv.json | the pmos mismatch fit, the technology constants of each corner and the PSP saturation tables (*Characterisation of the hv MOS devices*, section Saturation tables of the pmos) |
| data/crossing_calibration.json | the D/DB skew of each γ_X at each corner, for the block's skew |

| option | default | meaning |
|---|---|---|
| `--spec FILE` | spec/fbdac4.toml | design targets |
| `--limits FILE` | signoff/fbdac4.limits.toml | corners and rows |
| `--record FILE` | data/sg13g2_hv.json | characterisation record |
| `--calibration FILE` | data/crossing_calibration.json | crossing calibration |
| `--out FILE` | design/fbdac4.sizing.json | sizing file to write |
| `--plot FILE` | none | also write the plot of CS area against overdrive |

The command prints the simple cell with its figures at every corner, the binding row, every check
with its value, limit and verdict, the switch sizes it tried, the margin-based references, the
cascoded cell and the skew of each corner. A specification that no design meets stops the command
with a one-line error that names the row and the corner (for example `sat_margin at ss_hot` or
`sigma_i at ff_cold`), and it exits with status 1 without writing a file. So does a missing key, a
garbled number, a record of another kit or a calibration that lacks a corner.

The sizing file names its generator and the SHA-256 of every input, and it is regenerated, never
edited. `make netlists layout` reads it and never reruns the procedure, so after a new sizing you
must run `make promote`, rebuild and commit cells/ with it.

| key | contents |
|---|---|
| `generator`, `inputs` | the command that wrote the file, and the path and SHA-256 of each input |
| `provisional` | false |
| `cs`, `master` | device, W, L and halves of the units and of the master, as separate entries so that a patch can change one without the other |
| `sw`, `cas` | the switch of the simple cell and the cascode of the cascoded cell |
| `core` | 16 rows × 2 columns of sites |
| `bias` | per corner the VSWON level (`vswon_v`), the window it may move in after S·σ (`vswon_low_v`, `vswon_high_v`) and VBP, all in V from ground |
| `skew_ns` | the block's D/DB skew |

## What each step decides

The cell is PMOS, so every voltage is taken from VDD down, V' = VDD − V, as in the static model
([Static model of the current cell](static-model.md), section The PMOS frame). The least output
headroom V'_o^min = VDD − 2.3 V is 0.7 V at the 3.0 V corners.

### σ target

The target is the least of the bound of (3) and the sigma_i row's 0.6 % divided by two factors.
The row reads unit 8 against the mean of the other 14, which widens σ by √(1 + 1/14) = 1.0351. A
σ estimated from 40 samples spreads, so the row's own fixed-seed figure can lie above the true σ.
The allowance is the factor that a 40-sample estimate stays below with a probability of 0.95,
√(q/39) for the 95 % quantile q of a χ² of 39 degrees of freedom, 1.1829. The target is therefore
0.6 %/1.0351/1.1829 = 0.4900 %. The bound of (3) at 4 bits, 0.5 LSB and a yield of 0.99 is
6.863 %, so the row binds by a wide margin.

### Switch size

The tool sizes the cell once for each of the 16 switch sizes of the PSP table (W 0.5, 1, 2 and
4 µm by L 0.5, 1, 2 and 4 µm) and keeps the one of least gate area (the CS and both switches)
whose checks all pass. A wider switch has a smaller vdss and so leaves more window for the CS,
which then needs less area. With five of the wider switches the CS gets so short that its r_ds
misses the rout row at ss_hot.

| SW W × L (µm) | CS (µm²) | cell (µm²) | verdict |
|---|---|---|---|
| 0.5 × 0.5 | 37.3 | 37.8 | passes |
| 1 × 0.5 | 33.2 | 34.2 | passes, chosen |
| 0.5 × 1 | 38.9 | 39.9 | passes |
| 2 × 0.5 | 31.7 | 33.7 | rout at 2.3 V, ss_hot: 358 MΩ |
| 1 × 1 | 33.9 | 35.9 | passes |
| 0.5 × 2 | 47.1 | 49.1 | passes |
| 4 × 0.5 | 30.9 | 34.9 | rout at 2.3 V, ss_hot: 299 MΩ |
| 2 × 1 | 31.9 | 35.9 | rout at 2.3 V, ss_hot: 379 MΩ |
| 1 × 2 | 36.8 | 40.8 | passes |
| 0.5 × 4 | 77.7 | 81.7 | passes |
| 4 × 1 | 31.0 | 39.0 | rout at 2.3 V, ss_hot: 306 MΩ |
| 2 × 2 | 33.1 | 41.1 | passes |
| 1 × 4 | 45.8 | 53.8 | passes |
| 4 × 2 | 31.7 | 47.7 | rout at 2.3 V, ss_hot: 356 MΩ |
| 2 × 4 | 36.5 | 52.5 | passes |
| 4 × 4 | 33.2 | 65.2 | passes |

The paper's section III-C asks for a minimum-size switch for P_X. At these currents P_X is 16 to
22 times P_o with the chosen switch, so settling does not decide the size.

### CS overdrive: the statistical window

The CS overdrive should be as large as the window allows, because (1) then gives the least area.
The tool searches the CS aspect ratio over the table's W/L 0.03 to 3.0 by bisection in log(W/L).
At each W/L it takes the least area that meets the σ target at the worst corner (next step), and it
evaluates the window at every corner at the highest output, vout 2.3 V. The smallest W/L, that is
the largest overdrive, whose window stays open at its narrowest corner is kept.

The window is built from PSP's vdss at each device's bias, not from the square-law V_OD of (12)
to (14) (see PSP against the square law below).

- The switch edge is the node-X voltage V'_X at which the on switch keeps |V_DS| = vdss_SW + 50 mV
  at the least headroom, V'_o^min − V'_X = vdss_SW(V'_X) + 50 mV. vdss_SW is read at the switch's
  own source-to-bulk voltage V'_X, because its bulk sits at VDD.
- The CS edge is V'_X = vdss_CS + 50 mV.
- The level is the V'_X at which both devices have the same margin past vdss. It is the bias
  target of the VSWON generator.
- Each V'_X is referred to the gate through PSP's |V_GS| of the switch at that source voltage,
  VSWON = VDD − V'_X − |V_GS,SW|(V'_X). The 50 mV of the row is thus counted at the source, where
  the sat bench judges it.

Mismatch then narrows each edge. The switch edge moves by S·σ of (17), the CS edge by S·σ of (18),
with the terms given in Where the reading differs from the print. S is taken from the count of
bounds that the sat row judges at one corner, 40 samples × 15 cells × 4 bounds = 2 400, so that all
of them hold with a probability of 0.95 by the union bound, S = inv_norm(1 − 0.05/2 400) = 4.098.
The spare is the room between the level and the nearer narrowed edge, less the generator's
systematic error of 25 mV, and the window is open while the spare is at least zero.

At ss_hot the switch edge lies at 1.6964 V and the CS edge at 1.8070 V, and the level at
1.7516 V. σ of the two edges is 7.24 and 7.35 mV, so S·σ narrows them to 1.7261 and 1.7769 V. That
leaves 25.5 mV below and 25.3 mV above the level, and 0.3 mV after the 25 mV of the generator.
At the table's largest W/L (CS 35.8 µm × 11.9 µm) the same window has 157 mV to spare at fs_hot,
which the search trades for area.

### CS area

The area comes from (1) with PSP's g_m/I of the CS at its bias in place of the square law's
2/V_OD, and with the kit's absolute spread of W and L as terms of their own. For one half of width
W_h = W/2,

σ²_half = (A_β² + (g_m/I)²·A_VT²)/(2·W_h·L) + (σ_W/W_h)² + (σ_L/L)²,

with the pair constants of the record (A_VT 6.59 mV·µm, A_β 0.56 %·µm, σ_W 2.67 nm and σ_L
3.64 nm per device), and a unit of two halves has half that variance. The least area at the
chosen W/L is found by bisection with σ taken at the corner where it is largest (ff_cold). The
half width and the length are then rounded up to the 5 nm grid, which gives W 1.57 µm and
L 21.175 µm. Where rounding would close the window, the width grows a grid step at a time.

### Checks

| check | how it is taken | limit |
|---|---|---|
| rout | (8) as R_out = r_dsCS·(1 + g_mSW·r_dsSW), with PSP's r_ds of the CS from the table (at \|V_DS\| 0.5 V), g_m of the switch from the table and r_dsSW of (7) with vdss for V_OD, at 1.0, 1.65 and 2.3 V. Where (7) has no value for the switch, r_ds of the CS alone is taken, which only lowers R_out. | at least 500 MΩ |
| settle | (27) for the 32 events of the settle row at γ_X = 0 and at the common optimum γ_X, with C_X and the output capacitance scaled from the record's cell devices | at most 250 ns |
| idd | 16 × I_u for the units and the master, plus the generator's 0.45 µA | at most 3.8 µA |

### Block skew

The block has one D/DB skew for every corner. For each corner the tool reads from the crossing
calibration the skew that gives that corner's common optimum γ_X, and it takes the largest, the
one nearest zero. Every other corner then gets a γ_X shallower than its optimum, on the slow and
safe side of the overshoot cliff ([Dynamic model of the current cell](dynamic-model.md)). The
block's skew is −10.142 ns, set by ss_hot. The other corners' skews lie 0.012 ns (fs_hot) to
0.879 ns (ff_cold) further from zero.

## Where the reading differs from the print

The text copy of the paper garbles some relations. Each reading below follows from the
neighbouring relations and the units. The static model's guide lists the readings it shares with
the procedure, such as σ in place of σ² in (3) and the pair term of the CS in (18).

- (12) labels both bounds V_gSW^min, and its upper bound reads V_o^max + V_T^SW. The upper bound
  is V_gSW^max, and the output that makes it tightest is the least headroom, V_o^min, as (13),
  (14) and (16) have it. The tool takes V'_o^min = VDD − vout_max at each corner.
- (12) to (14) use the square-law V_OD as the saturation voltage. The tool takes PSP's vdss of
  each device at its own bias, and the bias target is the equal-margin point of those edges
  rather than the midpoint of (14) or the optimum of (10). The paper's own argument for (14), that
  both devices then sit at the same distance from triode, is kept.
- (16) writes V_o^min = VDD − (2^N − 1)·I·R_L. Here the integrator's virtual ground holds the
  output, so the I·R_L term and its spread vanish.
- (17) prints σ²_RL/R_L, which cannot be added to the relative σ of I. It reads σ²_RL/R_L², and
  the term drops out here in any case. The tool takes σ² of the switch edge as
  A_VT²/(2·W_SW·L_SW) of one switch plus the generator's spread squared.
- (18) prints V_OD^SW/2 as the factor of the current's spread and A_β²/(W·L·K'²) for the switch.
  The tool takes PSP's I/g_m of the switch for V_OD/2, drops the K'², since A_β is relative, and
  reads the switch terms as single devices. The CS term A_VT²/(W_CS·L_CS) stays a pair term,
  because the unit's gate comes from the master. The generator's spread is added.
- (20) and (21) centre the window on its midpoint and narrow it by 2S·max(σ). The tool narrows
  each edge by S times its own σ and measures the spare from the equal-margin level to each
  narrowed edge, because the PSP level is not the window's midpoint. It also subtracts the
  generator's systematic error, which the paper does not have.
- (22) takes the four bounds of a cell as independent, with S = inv_norm(yield_SW) and
  yield = yield_SW⁴. The two bounds of one switch share its threshold and VSWON, so their margins
  are correlated at about −0.99, and (22) reads the cell yield 0.05 to 0.07 above the Monte Carlo
  ([Static model of the current cell](static-model.md), section Saturation yield). The tool does
  not size on (22). Its S of 4.098 comes from the union bound over the row's 2 400 bounds, which
  holds whatever the correlation of the bounds.
- (23) prints the cascoded cell's two windows as one chain, and (24) gives the SW lower bound and
  the CAS upper bound the same variance. They are one condition, the cascode saturated, seen from
  either gate. The tool counts 5 bounds a cell for the cascoded cell, 3 000 at a corner, so
  S = 4.149.
- (15) is evaluated as printed with the square-law V_OD of each device, K' at its own length and
  V'_o^min of each corner, so that the reference is the paper's rule.

## Results at every corner

### Simple cell

| figure | tt | ss_hot | fs_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|
| σ/I of a unit (%) | 0.4347 | 0.3801 | 0.3826 | 0.4897 | 0.4857 |
| vdss of the CS (mV) | 303.0 | 368.3 | 366.1 | 258.9 | 260.4 |
| margin of CS and SW at the level (mV) | 287.9 | 88.8 | 90.0 | 471.0 | 170.4 |
| VSWON, lower edge after S·σ (V) | 1.5343 | 1.7261 | 1.7609 | 1.4303 | 1.5910 |
| VSWON level (V) | 1.8281 | 1.7516 | 1.7880 | 1.9568 | 1.7256 |
| VSWON, upper edge after S·σ (V) | 2.1286 | 1.7769 | 1.8148 | 2.4990 | 1.8618 |
| spare after the generator's 25 mV (mV) | 268.8 | 0.3 | 1.8 | 501.5 | 109.6 |
| VBP (V) | 2.2016 | 1.8793 | 1.9093 | 2.5471 | 1.9178 |
| R_out at 1.0 V (GΩ) | 960 | 413 | 432 | 1346 | 1195 |
| R_out at 1.65 V (GΩ) | 721 | 288 | 301 | 1055 | 871 |
| R_out at 2.3 V (GΩ) | 342 | 0.538 | 0.559 | 645 | 301 |
| worst settling at γ_X = 0 (ns) | 72.94 | 72.95 | 72.95 | 72.93 | 72.93 |
| worst settling at the common optimum (ns) | 3.388 | 4.104 | 4.041 | 2.959 | 2.954 |

R_out at 2.3 V at ss_hot and fs_hot is r_ds of the CS alone, because there the switch sits
closer to its edge than the fitted φ_o of (7) reaches. The cell's real R_out is higher. idd is
3.65 µA against 3.8 µA. Every check is met.

### Cascoded cell

Of the 256 pairs of switch and cascode sizes, 11 open both windows at the table's largest W/L at
every corner, and all of them have wide devices. The least area is SW 4 × 0.5 µm and CAS
4 × 0.5 µm, with a CS of W 20.17 µm × L 13.82 µm (278.7 µm², W/L 1.46) and S = 4.149. The
cascode's gate VBC and VSWON are placed where the three devices have equal margins past vdss.

| figure | tt | ss_hot | fs_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|
| margin of every device at the levels (mV) | 219.3 | 85.7 | 85.9 | 341.9 | 141.9 |
| VBC (V) | 2.2312 | 2.1388 | 2.1702 | 2.3905 | 2.0333 |
| VSWON (V) | 1.7790 | 1.8120 | 1.8446 | 1.8161 | 1.7195 |
| spare of the SW window (mV) | 181.5 | 0.0 | 0.1 | 339.5 | 75.1 |
| spare of the CAS window (mV) | 184.7 | 1.3 | 1.4 | 342.8 | 76.6 |

The window is narrowest at ss_hot. At the provisional sizes (CS 6 µm × 30 µm, SW 1 × 1 µm, CAS
1 × 2 µm) the static model put it 15 mV short there. Three vdss, three row margins, S·σ on four
edges and the generator's error must fit in 0.7 V, so the CS must sit near weak inversion, and
(1) then needs 8.4 times the simple cell's area. The simple cell already meets the rout row, so
the cascode buys nothing that the specification asks for.

## Margin-based references

In the same run the tool sizes the simple cell by the safety-margin rule (15) with ΔV_safe of 500,
300 and 150 mV, with the same switch and the same σ relation and target. This is the comparison of
the paper's Fig. 4, measured on this kit. Each rule binds at ss_hot, where the headroom is 0.7 V.

| design | W/L | W × L (µm) | CS area (µm²) | against the procedure |
|---|---|---|---|---|
| procedure, (17) to (25) with PSP edges | 0.0741 | 1.57 × 21.175 | 33.2 | 1 |
| (15), ΔV_safe 500 mV | 2.863 | 34.57 × 12.07 | 417.3 | 12.55 |
| (15), ΔV_safe 300 mV | 0.2944 | 5.01 × 17.03 | 85.4 | 2.57 |
| (15), ΔV_safe 150 mV | 0.1293 | 2.44 × 18.85 | 45.9 | 1.38 |

The W and L of the references follow from the printed area and W/L, and they are not put on the
grid. The paper, for a 12-bit DAC in a 0.35 µm process, puts the statistical design's smallest
area at "almost a 70%" of the 500 mV design's, and finds that the statistical design still wins
at 150 mV. Here the saving is far larger, because at 3.0 V and vout 2.3 V a margin of 500 mV
leaves the CS only about 0.1 V of overdrive. The statistical design also wins at 150 mV.

![Least CS area for the σ target against the square-law overdrive of the CS at ss_hot, with the procedure's design and the three margin designs](procedure/area.png)

The plot comes from `make size` on commit d7fc7f1 (2026-12-23). Its x axis is the square-law V_OD
of (2) at ss_hot with the K' of the record's W 10 µm device, which puts the procedure's design at
0.585 V. `temper static`, which takes K' of the CS at its own size, gives 0.570 V. The curve has
its least area of about 29 µm² near 0.77 V, where the width term of the kit's mismatch starts to
dominate, but the window closes before that overdrive is reached.

## PSP against the square law

The square law misplaces the window at this sizing by more than at the provisional one. At ss_hot
the sized CS has a square-law V_OD of 0.570 V (`temper static` on commit d7fc7f1, row V_OD of the
CS) and a PSP vdss of 0.368 V (the size output's vdss CS), 202 mV apart. The switch errs the other
way, with a square-law V_OD of 0.097 V against a vdss of 0.154 V at the level (the PSP table at
the level's source voltage). In node X the
square-law window of (13) is 33 mV wide at ss_hot, where PSP's is 177 mV wide before the row's
margins. Both errors move the window up, so the midpoint of (14) and the optimum of (10) sit far
below the level that the procedure sets.

| VSWON (V) | tt | ss_hot | fs_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|
| optimum of (10), `temper static` | 1.6546 | 1.5145 | 1.5526 | 1.8177 | 1.5866 |
| midpoint of (14), `temper static` | 1.6576 | 1.5145 | 1.5526 | 1.8257 | 1.5875 |
| equal-margin level of PSP, `temper size` | 1.8281 | 1.7516 | 1.7880 | 1.9568 | 1.7256 |
| level less the midpoint of (14) (mV) | 170.5 | 237.1 | 235.4 | 131.1 | 138.1 |

At ss_hot the midpoint of (14) lies 111 mV below PSP's switch edge with no margin (1.626 V), so a
generator aimed at (14) would put every switch into triode. `temper compare-cell` gives a second
calculation at tt. Its ngspice sweep of the unit cell puts the equal margins of the CS and the
switch at VSWON 1.8287 V at vout 2.3 V (`make compare-cell` on commit d7fc7f1, 2026-12-23), 0.6 mV
from the procedure's 1.8281 V.

## σ/I against sign-off

`make compare-sigma` (`temper compare-sigma`, a CI stage after signoff) reads the sigma_i figures of
the last `signoff run` on the extracted array and holds the model's σ/I, widened by the row's
1.0351, against them at every corner. A σ of 40 samples has a relative standard error of
1/√78 = 11.3 %, so the tolerance is three of them, 33.97 %, and a prediction off by a factor of 2
fails. The stretch row predict_sigma (20 %) is printed beside each corner.

| corner | predicted by the static model | measured by signoff | error | procedure's own σ × 1.0351 | error |
|---|---|---|---|---|---|
| tt | 0.4548 % | 0.4305 % | −5.4 % | 0.4500 % | −4.3 % |
| ss_hot | 0.3912 % | 0.3802 % | −2.8 % | 0.3934 % | −3.4 % |
| fs_hot | 0.3936 % | 0.3827 % | −2.8 % | 0.3960 % | −3.4 % |
| ff_cold | 0.5175 % | 0.4833 % | −6.6 % | 0.5069 % | −4.7 % |
| sf_cold | 0.5132 % | 0.4793 % | −6.6 % | 0.5027 % | −4.7 % |

The measured figures come from `signoff run signoff/fbdac4.toml` on commit d7fc7f1 (2026-12-23),
and the comparison from `make compare-sigma` after it, which prints PASS sigma. The comparison
takes its prediction from the static model, whose (1) uses the square-law V_OD. The procedure's
own figure, with PSP's g_m/I, is given beside it as arithmetic on the size output. It lies closer
at tt and the cold corners and slightly farther at the hot corners. Every corner meets 0.6 %. At the
worst, ff_cold, the limit lies 24 % above the fixed-seed figure of 0.4833 %, where the target held
an allowance of 18 %.

## Fault: halved CS length

The fault halved_cs_sigma of signoff/fbdac4.toml halves the units' CS length in the sizing file
(21.175 µm to 10.59 µm on the grid) and keeps the master, rebuilds with `make promote layout` and
must fail the sigma_i row. With that change on a copy of commit d7fc7f1, `signoff run
signoff/fbdac4.toml --only spec` (2026-12-23) reads the figures below.

| corner | design | halved | ratio |
|---|---|---|---|
| tt | 0.4305 % | 0.5398 % | 1.25 |
| ss_hot | 0.3802 % | 0.4659 % | 1.23 |
| fs_hot | 0.3827 % | 0.4694 % | 1.23 |
| ff_cold | 0.4833 % | 0.6147 % | 1.27 |
| sf_cold | 0.4793 % | 0.6094 % | 1.27 |

The row fails at ff_cold and sf_cold, so the fault is caught, but only by 2.5 % of the limit.
σ/I grows by 1.23 to 1.27 and not by √2, because the width term (σ_W/W_h)² of the 0.785 µm halves
does not change when the length is halved. Taking 0.6147 % as the true figure at ff_cold, a fresh
40-sample run would read above 0.6 % there with a probability of only about 0.6, so on another
seed set the fault can pass. The design is not narrowed for it, and its sat part (halved_cs_sat)
comes with the block's sat bench.

## Misses

- The sat row, and with it the halved_cs_sat fault, is open until the block's sat bench exists.
  The window edges are nominal figures of the PSP tables, so no run with mismatch has judged the
  window yet.
- The generator's spread of 3 mV and systematic error of 25 mV are targets of spec/fbdac4.toml,
  not measured figures. At ss_hot the window leaves 0.3 mV beyond them, so a generator whose
  level errs by more than about 25 mV at the busy-loop activity fails the sat row there.
- `temper static` evaluates the windows of (12) to (25) by the square law, and prints the PSP edges
  and the equal-margin level beside (10) and (14). By the square law it reports the window of (13)
  as 33 mV at ss_hot, a spare of −86 mV after the sizing rule, and no R_out at ss_hot and fs_hot.
- `make compare-cell` holds (10) against ngspice's equal-margin gate within 100 mV at tt. At this
  sizing (10) lies 174 mV (vout 2.3 V) and 178 mV (vout 1.65 V) below ngspice, so both points are
  listed misses of the comparison (`make compare-cell` on commit d7fc7f1, 2026-12-23). `make
  compare-edges` holds the procedure's PSP edges against the same kind of sweep within 12 mV at
  every corner at vout 2.3 V. At vout 1.0 V the switch edge lies past the switch table's V_SB of
  1.6 V, so those 15 points are listed misses.
- `temper compare-sigma` holds the static model's σ/I, not the procedure's. Both pass.
- The fault halved_cs_sigma is caught by 2.5 % of the limit only, as given above.
- The common optimum γ_X at this sizing is −0.94 to −0.96, which (28) can reach only with v'_xi of
  about −0.76 V a unit, far outside the small-signal model of (27). The settling check of the
  procedure therefore holds the model's figures only. The crossing calibration's charge slope
  reads 76 nA (tt) and 130 nA (ss_hot) against 200 nA, because in a gap of 1 to 3 ns node X leaves
  the CS's saturation at the small C_X of 2.5 fF. At the predicted optimum skew the 0→15 event
  settles in 38 ns (tt) and 46 ns (ss_hot) against 15 ns predicted. Both are listed misses of
  `temper compare-dynamic` ([Dynamic model of the current cell](dynamic-model.md)).
- The settle check takes γ_X = 0 for the zero setting, while the calibration's least |γ_X| is
  about 0.04 at +0.5 ns of skew.
- R_out at 2.3 V at ss_hot and fs_hot is the CS alone, 0.538 and 0.559 GΩ, only 8 % and 12 %
  above the limit. It is a lower bound of the cell's R_out.
- The cascoded cell is reported and not drawn, and its PSP edges are not held against an ngspice
  sweep of the cascoded unit cell.
- The CS length of 21.175 µm lies past the kit's stated range of 0.4 to 10 µm, so its figures are
  an extrapolation of the model.
