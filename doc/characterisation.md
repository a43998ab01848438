# Characterisation of the hv MOS devices

`temper characterise` extracts from the kit's ngspice models the mismatch constants and the
technology constants that the sizing procedure uses. It writes data/sg13g2_hv.json and the
plots in doc/characterisation/. You rerun it with `make characterise` after a change of the
kit. The record states the date, the kit, a SHA-256 of the kit's hv model files, every deck's
seed and the sample counts.

The figures and plots of this guide come from the record that `make characterise` wrote in
commit 01af69c (2026-12-22). A run of `make characterise` on commit 34967bb (2026-12-23) writes
the same record apart from its date, and the same four plots byte for byte. Figures that come
from another run name that run where they are given.

## Mismatch

One deck per geometry holds 200 independent pairs at tt and 27 °C. Each instance draws its own
mismatch from the kit's mismatch section. The geometries are W 0.5, 1, 2 and 5 µm by L 0.5, 1, 2,
5, 10, 20 and 30 µm, plus the sized CS half (0.785 µm × 21.175 µm). Each pair is read at four gate
biases (|V_GS| 0.8, 1.0, 1.3 and 1.8 V, |V_DS| 1.5 V), and gm/I comes from a nominal instance
in the same deck.

The constants are pair constants, so one source has half the pair variance. The fit is a
weighted least-squares fit of

    var_pair(ΔI/I) = [A_β² + A_VT²·(gm/I)²] / (W·L) + 2·σ_W²/W² + 2·σ_L²/L²

over every geometry and bias. In strong inversion (gm/I)² = 4/V_OD², so the first term is twice
equation (1) of the procedure paper. The last two terms hold the kit's absolute variation of W
and L per device, which (1) cannot hold. They are an extension of the paper. The intervals are
95 % intervals that include the correlation of the four biases of one geometry.

| constant | sg13_hv_pmos | sg13_hv_nmos | model card (pmos, nmos) |
|---|---|---|---|
| A_VT, pair (mV·µm) | 6.59 (6.46 to 6.72) | 10.05 (9.81 to 10.29) | 6.36, 9.90 |
| A_β, pair (%·µm) | 0.56 (0.39 to 0.69) | 0.59 (0.18 to 0.82) | 0.57, 0.71 |
| σ_W, per device (nm) | 2.67 (2.46 to 2.87) | 2.98 (2.61 to 3.31) | 3, 3 |
| σ_L, per device (nm) | 3.63 (3.00 to 4.17) | 3.54 (2.38 to 4.41) | 3, 3 |

A_VT and A_β are pair constants, so their model-card values are √2 times the per-device
parameters of the kit's sg13g2_moshv_mismatch.lib (sg13g2_hv_pmos_delvto_mm 4.5 mV·µm and
sg13g2_hv_nmos_delvto_mm 7 mV·µm, sg13g2_hv_pmos_factuo_mm 0.4 %·µm and
sg13g2_hv_nmos_factuo_mm 0.5 %·µm). σ_W and σ_L enter the fit per device, so their card value
is the kit's 3 nm as it stands. The pmos A_VT lies 3.6 % above the card, and the card value lies
just below the fit's 95 % interval. One run of 200 pairs a geometry cannot tell whether the
difference is sampling or a bias of the fit.

A_VT of the pmos, fitted at each width alone, is 6.41 mV·µm at 0.5 µm, 6.62 at 1 µm, 6.61 at
2 µm and 6.65 at 5 µm, each about ±0.26.

The plots below set the pair variance that ngspice gives at every geometry and bias against the
variance of the fitted model, one colour a width. The line is equality.

![Pair variance of dI/I, ngspice against the fitted model, sg13_hv_pmos](characterisation/mismatch_sg13_hv_pmos.png)

![Pair variance of dI/I, ngspice against the fitted model, sg13_hv_nmos](characterisation/mismatch_sg13_hv_nmos.png)

### Second calculation of A_VT

A second deck per geometry drives each device of the 200 pairs, diode-connected, with the same
current in strong inversion. The spread of ΔV_GS, less the β, W and L terms of the fit, gives
A_VT again, 6.41 mV·µm for the pmos (ratio 0.97 to the fit) and 9.95 mV·µm for the nmos (0.99).
The check allows 15 %, so a value √2 too large or too small fails it.

### Rerun in CI

`make check-characterisation` draws the sized CS half again with other fixed seeds and holds its
pair variance at each bias inside the 99 % sampling interval of the committed constants.

## Technology constants

Each constant is taken at every corner of the specification, without mismatch. K' and V_T come
from equation (2) as a straight line of √I against |V_GS| over V_OD 0.3 to 0.6 V, on W 10 µm
L 10 µm. K_ds and φ_o come from equation (7), fitted to r_ds over L 1 to 30 µm at V_OD 0.2 V.
γ and 2φ_F come from a fit of V_T = V_T0 + γ(√(2φ_F + V_SB) − √(2φ_F)) to the threshold of the
same W 10 µm L 10 µm device at |V_SB| 0 to 1.0 V in steps of 0.25 V, which leaves an rms residual
of at most 0.51 mV.

| corner | K' pmos (µA/V²) | V_T pmos (V) | γ pmos (V^½) | K' nmos (µA/V²) | V_T nmos (V) | vdss of the CS half (V) | gm/I of the CS half (1/V) |
|---|---|---|---|---|---|---|---|
| tt | 25.1 | 0.641 | 1.01 | 95.4 | 0.584 | 0.298 | 4.48 |
| ss_hot | 15.8 | 0.541 | 1.02 | 56.2 | 0.496 | 0.363 | 3.59 |
| fs_hot | 16.1 | 0.517 | 1.00 | 61.9 | 0.435 | 0.361 | 3.64 |
| ff_cold | 35.3 | 0.670 | 0.97 | 139.5 | 0.617 | 0.253 | 5.33 |
| sf_cold | 34.5 | 0.695 | 0.98 | 125.2 | 0.683 | 0.255 | 5.27 |

The plots below show the threshold against the source-to-bulk bias at every corner, the points
that the fit of γ and 2φ_F uses.

![Threshold against |V_SB| at every corner, sg13_hv_pmos, W 10 µm L 10 µm](characterisation/threshold_sg13_hv_pmos.png)

![Threshold against |V_SB| at every corner, sg13_hv_nmos, W 10 µm L 10 µm](characterisation/threshold_sg13_hv_nmos.png)

The CS half (0.785 µm × 21.175 µm) is read at 100 nA and |V_DS| 1.0 V. Its vdss and gm/I in the
table come from the record committed in 0c0c915, which `make characterise` on commit d7fc7f1
(2026-12-23) writes again unchanged. With the constants of L 10 µm above, the square law
reproduces its current 5.0 % low at ss_hot and fs_hot, 8.0 % low at tt and 11.3 % low at the
cold corners, at the measured |V_GS| (arithmetic on the record). With the constants interpolated
at the half's own length between the record's by_length entries at 10 and 30 µm, it reads 5.6 %,
8.7 % and 12.2 % low. The half sits at a larger overdrive than the W 10 µm device, where the
square law errs more.

K' depends on the threshold it is read against. PSP's own threshold (the operating-point value
vth) of both the W 10 µm L 10 µm device and a CS half of the provisional size (3 µm × 30 µm) is
0.690 V at tt, 49 mV above the V_T of (2), and read against it that half gives K' of about
37 µA/V². The threshold comes from
doc/runs/psp_vth.sp, an ngspice operating point at tt (`PDK=ihp-sg13g2 ngspice -b psp_vth.sp`,
ngspice-45, 2026-12-22).

Equation (7) fits the pmos badly. λ does not fall as 1/L, so K_ds rises about three times from
L 2 µm to L 30 µm, and φ_o comes out negative at every corner (−0.14 to −0.16 V). The pooled fit
leaves an rms residual of 72 to 76 %. The record keeps the constants per length, and the sizing
must use those at its own length, with the rout bench as the judge.

Junction capacitance of the kit's default drain is 0.24 to 0.30 fF per µm of width, and overlap
capacitance 0.16 to 0.18 fF/µm (pmos). The CS length of 21.175 µm lies past the kit's stated
range of 0.4 to 10 µm (pmosHV_minL and pmosHV_maxL in the kit's sg13g2_tech.json of its KLayout
device library), so every figure at that length is an extrapolation of the model.

### Cell devices at their own geometry

The constants above come from W 10 µm devices, which overstate r_ds of the narrow switch. Each
device of the unit cell is therefore characterised again at its drawn W and L and at its own
current, with the bulk on the source. These are one CS half (0.785 µm × 21.175 µm at 100 nA),
the switch (1 µm × 0.5 µm at 200 nA) and the cascode (4 µm × 0.5 µm at 200 nA) of the sizing
file. The CS half rows of the tables below come from the committed record named above. The switch
and cascode rows, and the checks of r_ds after the tables, were made at the provisional sizes
(switch 1 µm × 1 µm, cascode 1 µm × 2 µm) with the record named at the start of this guide.
K' and V_T come from the same fit of (2) at |V_DS| 1.0 V, and V_OD is the square-law overdrive at the device's current. For
the drain sweep, a replica of the same size carries the current, and a servo sets its gate so
that it sits at |V_DS| 1.0 V. The swept device shares that gate, so it carries the current
within 1 % at |V_DS| 1.0 V. The sweep runs in 50 mV steps from the first step at or above
V_OD + 50 mV up to 2.0 V, and (7) is fitted over the whole sweep with λ = gds/I_DS. The record
holds the results under cell_devices of each pmos corner.

| corner | device | K_ds (µm/V^½) | φ_o (V) | V_OD (V) | fitted \|V_DS\| (V) | rms residual |
|---|---|---|---|---|---|---|
| tt | switch | 0.0336 | -0.067 | 0.115 | 0.20 to 2.0 | 20 % |
| tt | cascode | 0.0216 | -0.068 | 0.168 | 0.25 to 2.0 | 11 % |
| tt | CS half | 0.0474 | -0.023 | 0.447 | 0.50 to 2.0 | 24 % |
| ss_hot | switch | 0.0311 | -0.051 | 0.146 | 0.20 to 2.0 | 33 % |
| ss_hot | cascode | 0.0196 | -0.073 | 0.214 | 0.30 to 2.0 | 12 % |
| ss_hot | CS half | 0.0437 | -0.017 | 0.570 | 0.65 to 2.0 | 16 % |
| fs_hot | switch | 0.0311 | -0.053 | 0.144 | 0.20 to 2.0 | 32 % |
| fs_hot | cascode | 0.0196 | -0.075 | 0.211 | 0.30 to 2.0 | 12 % |
| fs_hot | CS half | 0.0436 | -0.022 | 0.564 | 0.65 to 2.0 | 16 % |
| ff_cold | switch | 0.0392 | -0.045 | 0.097 | 0.15 to 2.0 | 22 % |
| ff_cold | cascode | 0.0238 | -0.050 | 0.141 | 0.20 to 2.0 | 13 % |
| ff_cold | CS half | 0.0485 | -0.052 | 0.373 | 0.45 to 2.0 | 26 % |
| sf_cold | switch | 0.0390 | -0.044 | 0.098 | 0.15 to 2.0 | 22 % |
| sf_cold | cascode | 0.0238 | -0.049 | 0.142 | 0.20 to 2.0 | 13 % |
| sf_cold | CS half | 0.0486 | -0.048 | 0.377 | 0.45 to 2.0 | 26 % |

Equation (7) follows λ of these devices only roughly over the sweep, with an rms residual of 11
to 35 %. The fit is closest near the middle of the range and errs at the ends. At tt, r_ds of
the switch from its own constants is 0.82, 0.93 and 1.16 times ngspice's 1/gds at |V_DS| 0.4,
1.0 and 2.0 V. The W 10 µm constants at L 1 µm give 1.21, 1.46 and 1.83 times at the same
points. Over every device and corner, the ratio lies between 0.86 and 1.06 at |V_DS| 1.0 V and
between 0.70 and 1.20 at 0.4 and 2.0 V, where the provisional CS half read lowest (0.70 to 0.82
at 2.0 V).
You should use the cell_devices constants for the cell's own devices and allow for an error of
up to 30 % from (7) away from |V_DS| 1.0 V.

A second calculation checks r_ds of the switch at tt. The deck doc/runs/sw_rds.sp
(`PDK=ihp-sg13g2 ngspice -b sw_rds.sp`, ngspice-45, 2026-12-22) biases the switch from a
diode-connected replica at 200 nA, so it carries 201.1 nA at |V_DS| 1.0 V. There gds is
3.483 nS, and a difference of I_DS over |V_DS| 0.99 to 1.01 V agrees within 0.01 %, which gives
1/gds = 287.1 MΩ. From the record, λ = 0.03359 / (2 × 1 µm × √(1.0 − 0.1154 − 0.0666)) =
0.01857 /V, and r_ds = 1/(λ × 201.1 nA) = 267.8 MΩ. That is 6.7 % below ngspice, inside the
10 % allowed for this check.

### Switch and cascode with the bulk above the source

In the cell, the switch and the cascode share the n-well at VDD while their sources sit 0.4 to
0.7 V below it, and this reverse bias raises λ. Both devices are therefore swept again with the
bulk held |V_SB| 0.25, 0.5, 0.75 and 1.0 V above the source, at the same W, L, current, V_OD and
drain range as with the bulk on the source. The replica shares the bulk, so the gate still sets
the device's current at |V_DS| 1.0 V. The servo starts from V_T + V_OD, with V_T read from a
gate sweep at the same bias. The record holds the constants as a by_vsb list under each of the
two devices, and its entry at V_SB 0 is the sweep with the bulk on the source.

| corner | device | constant | \|V_SB\| 0 V | 0.25 V | 0.5 V | 0.75 V | 1.0 V |
|---|---|---|---|---|---|---|---|
| tt | switch | K_ds (µm/V^½) | 0.0336 | 0.0398 | 0.0460 | 0.0523 | 0.0585 |
| tt | switch | φ_o (V) | -0.067 | -0.061 | -0.055 | -0.049 | -0.042 |
| tt | cascode | K_ds (µm/V^½) | 0.0216 | 0.0232 | 0.0248 | 0.0264 | 0.0280 |
| tt | cascode | φ_o (V) | -0.068 | -0.067 | -0.066 | -0.066 | -0.065 |
| ss_hot | switch | K_ds (µm/V^½) | 0.0311 | 0.0353 | 0.0397 | 0.0443 | 0.0489 |
| ss_hot | switch | φ_o (V) | -0.051 | -0.051 | -0.050 | -0.049 | -0.048 |
| ss_hot | cascode | K_ds (µm/V^½) | 0.0196 | 0.0209 | 0.0223 | 0.0236 | 0.0249 |
| ss_hot | cascode | φ_o (V) | -0.073 | -0.073 | -0.072 | -0.072 | -0.072 |

K_ds rises almost linearly with |V_SB| at every corner while φ_o hardly moves, so r_ds falls
about as 1/K_ds. At tt and |V_SB| 0.5 V, the switch keeps 0.73 to 0.75 times and the cascode
0.87 times its r_ds with the bulk on the source, over |V_DS| 0.4 to 2.0 V. The rms residual of (7) is 23 to 32 % for the switch
and 4 to 9 % for the cascode with the bulk biased. You should take K_ds and φ_o of the switch
and the cascode at their own |V_SB| in the cell, interpolating linearly between entries.

The deck doc/runs/sw_rds_vsb.sp (`PDK=ihp-sg13g2 ngspice -b sw_rds_vsb.sp`, ngspice-45,
2026-12-22) checks this at tt. As in the cell, the bulk sits at VDD and the source 0.5 V below
it, and a diode-connected replica at 200 nA on the same source and bulk sets the gate. At
|V_DS| 1.7 V the switch carries 203.3 nA with gds 4.155 nS, which a difference of I_DS over
1.69 to 1.71 V confirms, so 1/gds = 240.7 MΩ. From the record, λ = 0.04600 / (2 × 1 µm ×
√(1.7 − 0.1154 − 0.0550)) = 0.01860 /V, and r_ds = 1/(λ × 203.3 nA) = 264.5 MΩ. That is 1.10
times ngspice, against 1.50 times (360.8 MΩ) from the constants with the bulk on the source.
The drain sweep of the record gives the same 1.10 at its own point of 1.7 V, so the 10 % is the
error of (7) near the end of its range and not one of the bias.

### Small-signal values of the cell devices

The dynamic model of the cell (section III of *Mismatch and Dynamic Modeling of Current Sources
in Current-Steering CMOS D/A Converters: An Extended Design Procedure*, with P_X = g_mSW/C_X)
needs g_m and the node capacitances of each device at its own size and bias. They are read from
PSP's operating point of the replica of each drain sweep, which carries the device's current at
|V_DS| 1.0 V and the sweep's |V_SB|. The record holds them as an op table in every by_vsb entry
of the switch and the cascode and in every device's own entry, which is the point with the bulk
on the source (the only point of the CS half).

| key | PSP value | unit |
|---|---|---|
| gm_us | gm | µS |
| gmb_us | gmb | µS |
| cgs_ff | cgs, intrinsic only | fF |
| cgsol_ff | cgsol, gate-source overlap | fF |
| cgdol_ff | cgdol, gate-drain overlap | fF |
| cjs_ff | cjs, source junction | fF |
| cjd_ff | cjd, drain junction | fF |

Note that PSP's cgs holds no overlap, so the gate-source capacitance is cgs_ff + cgsol_ff. An AC
run checks this at tt (test_psp_cgs_holds_no_overlap in tests/test_technology.py). The switch is
biased at |V_GS| 0.9 V, |V_DS| 1.0 V and |V_SB| 0.5 V, and its source alone is driven. The gate
current then gives 1.7452 fF, which equals cgs + cgsol (1.5696 + 0.1756 fF) and not cgs alone.

The off switch (SWB while SW conducts) also loads node X. It is read once a corner with its gate
on the bulk, its source 0.5 V below the bulk and its drain 1.0 V below the source, and the record
holds its cgs_ff, cgsol_ff and cjs_ff under the switch's off entry. With the gate on the source
instead (|V_GS| 0), cgsol changes by 0.2 % and cgs by 0.2 aF at tt.

The values at tt are given below.

| device at tt | gm (µS) | gmb (µS) | cgs (fF) | cgsol (fF) | cgdol (fF) | cjs (fF) | cjd (fF) |
|---|---|---|---|---|---|---|---|
| switch, \|V_SB\| 0 V | 2.704 | 1.346 | 1.791 | 0.1755 | 0.1749 | 0.3855 | 0.2907 |
| switch, \|V_SB\| 0.5 V | 2.743 | 1.118 | 1.871 | 0.1756 | 0.1751 | 0.3245 | 0.2681 |
| CS half, \|V_SB\| 0 V | 0.4483 | 0.2241 | 46.75 | 0.1390 | 0.1386 | 0.3090 | 0.2333 |
| off switch, \|V_SB\| 0.5 V | | | 0.0013 | 0.1748 | | 0.3245 | |

The CS half's gm/I is 4.48 /V, the same as the figure of the technology table above. Its cjd is
checked against the junction capacitance per width of the W 10 µm device, read at the same
|V_DB| of 1.0 V. The record's cj_ff_per_um of 0.2692 fF/µm times W 0.785 µm gives 0.2114 fF, and
PSP reads 0.2333 fF, which is 10.4 % higher, and 10.4 to 10.5 % at every corner. The check (a test
on the record in tests/test_technology.py) allows 5 %, so it fails on this record. The
difference is the STI edge of the drain. The kit's subcircuit sets PD = 2 (W + 0.34 µm), and PSP
takes PD − W = W + 0.68 µm as the STI edge, which does not scale with W. At tt, PSP splits the
W 10 µm device's cjd of 2.692 fF into 2.080 fF of bottom, 0.375 fF on 10.68 µm of STI edge and
0.238 fF of gate edge (its op values cjdbot, cjdsti and cjdgat). The 0.785 µm half has 1.465 µm
of STI edge instead of the 0.838 µm that per-width scaling gives, so it carries 0.022 fF more,
which is the 10.4 %. At the provisional width of 3 µm the same edge gave 2.1 %.

## Saturation tables of the pmos

The sizing procedure takes the saturation edges of the unit cell from PSP's own saturation
voltage vdss and not from the square-law V_OD of equations (12) to (14). Because the procedure
must run in seconds without ngspice, `temper characterise` writes two tables per corner under
saturation in the record, and temper/static/saturation.py reads them. Both tables hold
sg13_hv_pmos with the bulk on VDD, at each corner's process models without mismatch and at its
temperature. Every device carries the unit current iunit_na of spec/fbdac4.toml (200 nA). The
tables take this current from the specification and not from the sizing file, so they do not
depend on the sizing that the procedure writes.

| table | sizes | bias | values of each point |
|---|---|---|---|
| cs | L 10, 15, 20, 30 and 40 µm, W/L 0.03 to 3.0 on a log grid of 21 points, W = W/L × L | source at VDD, \|V_DS\| 0.5 V | w_um, l_um, vgs_v, vdss_v, vth_v, gm_us, gds_us, vod_square_v |
| sw | W 0.5, 1, 2 and 4 µm by L 0.5, 1, 2 and 4 µm | source at VDD − V_SB for V_SB 0 to 1.6 V in 0.1 V steps, drain 0.8 V below the source | vsb_v, vgs_v, vdss_v, vth_v, gm_us, gmb_us |

vgs_v and vth_v are magnitudes. vod_square_v is sqrt(2 I L / (K' W)) with the corner's K' of
the technology table, and it is kept for comparison only. A servo sets each device's gate so that
it carries the current at its |V_DS|, and one deck per corner holds all 121 devices. The switches
share one source, whose DC sweep gives every switch's row in one run. Every point is checked
before it is written: the drain current within 0.1 % of 200 nA, |V_DS| and V_SB within 1 mV of
their targets, every value finite and vdss positive. A point that fails stops the run with the
corner, device, size and bias named.

You read a table with `load(record["saturation"], corner)`. `cs_point(table, w_um, l_um)`
interpolates linearly in log(W/L) along each length and linearly in L between the two nearest
lengths. `sw_point(table, w_um, l_um, vsb_v)` takes one of the grid's sizes (`sw_sizes(table)`)
and interpolates linearly in V_SB. A size or bias outside the grid is an error, never an
extrapolation.

The CS rows at L 20 µm show how far the square law misses. At tt and ss_hot:

| W (µm) | W/L | tt vdss (V) | tt square-law V_OD (V) | tt \|V_GS\| (V) | ss_hot vdss (V) | ss_hot square-law V_OD (V) | ss_hot \|V_GS\| (V) |
|---|---|---|---|---|---|---|---|
| 0.600 | 0.030 | 0.436 | 0.729 | 1.330 | 0.534 | 0.920 | 1.427 |
| 1.897 | 0.095 | 0.275 | 0.410 | 1.047 | 0.335 | 0.517 | 1.056 |
| 3.786 | 0.189 | 0.215 | 0.290 | 0.930 | 0.263 | 0.366 | 0.908 |
| 7.554 | 0.378 | 0.173 | 0.205 | 0.841 | 0.215 | 0.259 | 0.796 |
| 18.974 | 0.949 | 0.138 | 0.130 | 0.754 | 0.175 | 0.164 | 0.685 |
| 60.000 | 3.000 | 0.116 | 0.073 | 0.676 | 0.150 | 0.092 | 0.585 |

Up to W/L 0.4 the square-law V_OD is 1.2 to 1.8 times vdss at both corners and every length. At
W/L 0.95 it is 0.94 times vdss, and at W/L 3.0, in weak inversion, 0.61 to 0.63 times. The sized
CS, at W/L 0.074, lies where the square law reads about 1.55 times vdss. Note that at ss_hot and fs_hot the CS rows of
W/L 0.03 have vdss of 0.51 to 0.55 V, above the 0.5 V of the bias, so those rows are read in the
linear region. vdss of the switches lies between 0.085 V (ff_cold) and 0.33 V (ss_hot and
fs_hot) over the whole table. The lengths above 10 µm lie past the kit's stated range, so, as
for the CS half, those rows are an extrapolation of the model.

A second simulation checks the tables at tt (test_tt_table_against_single_devices in
tests/test_saturation_table.py). It runs the deck for L 20 µm and the 1 µm × 1 µm switch, then
sweeps the gate of a single device in 0.5 mV steps at the same bias and finds where it carries
200 nA. On the 16-point grid of commit 34967bb the CS at W/L 0.195 agreed within 1 µV in |V_GS|
and vdss, and the switch at V_SB 0.5 V within 3 µV and 1 µV. The test allows 1 mV.

The tables of the committed record (commit 0c0c915) hold the 21-point grid, and `make
characterise` on commit d7fc7f1 (2026-12-23) writes them again unchanged. That run took 28 s on
8 workers, 2.2 s of it for the five saturation decks. A new iunit_na in the specification needs a
new characterisation.

## Predicted spread of the unit

From the pmos constants and the CS half's gm/I at each corner, one unit of two halves
(0.785 µm × 21.175 µm each) has the σ/I below, as the record's predicted_unit entry holds it. The
mc bench reads unit 8 against the mean of 14 others, which widens σ by √(1 + 1/14), and that
figure is given beside signoff's measurement of the array on commit d7fc7f1 (*fbdac4_array: the
unit-source array*, section Measured results).

| corner | predicted iunit_rel σ/mean | measured by signoff, 40 samples |
|---|---|---|
| tt | 0.456 % (0.437 to 0.474) | 0.430 % |
| ss_hot | 0.397 % (0.377 to 0.415) | 0.380 % |
| fs_hot | 0.399 % (0.380 to 0.418) | 0.383 % |
| ff_cold | 0.516 % (0.497 to 0.534) | 0.483 % |
| sf_cold | 0.511 % (0.492 to 0.530) | 0.479 % |

Every corner reads 4 to 6 % below the prediction. A σ from 40 samples spreads by about 11 %,
and the five corners share the same 40 seeds, so the five readings are one draw and not five.
