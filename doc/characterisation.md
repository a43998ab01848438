# Characterisation of the hv MOS devices

`temper characterise` extracts from the kit's ngspice models the mismatch constants and the
technology constants that the sizing procedure uses. It writes data/sg13g2_hv.json and the
plots in doc/characterisation/. You can rerun it with `make characterise` after a change of the
kit. The figures below come from that
command on commit 61a07f0, 2026-12-22, which took 28 s on 8 cores. The record states the date,
the kit, a SHA-256 of the kit's hv model files, every deck's seed and the sample counts.

## Mismatch

One deck per geometry holds 200 independent pairs at tt and 27 °C. Each instance draws its own
mismatch from the kit's mismatch section. The geometries are W 0.5, 1, 2 and 5 µm by L 0.5, 1, 2,
5, 10, 20 and 30 µm, plus the sized CS half (3 µm × 30 µm). Each pair is read at four gate
biases (|V_GS| 0.8, 1.0, 1.3 and 1.8 V, |V_DS| 1.5 V), and gm/I comes from a nominal instance
in the same deck.

The constants are pair constants, so one source has half the pair variance (design review R3).
The fit is a weighted least-squares fit of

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
just below the fit's 95 % interval. Only one full run is recorded, so this note does not say
whether the difference is sampling or a bias of the fit.

A_VT per width (pmos, mV·µm): 6.41 at 0.5 µm, 6.62 at 1 µm, 6.61 at 2 µm and 6.65 at 5 µm, each
about ±0.26.

### Second calculation of A_VT

A second deck per geometry drives each device of the 200 pairs, diode-connected, with the same
current in strong inversion. The spread of ΔV_GS, less the β, W and L terms of the fit, gives
A_VT again: 6.41 mV·µm for the pmos (ratio 0.97 to the fit) and 9.95 mV·µm for the nmos (0.99).
The check allows 15 %, so a value √2 too large or too small (the mistake of design review R3)
fails it.

### Rerun in CI

`make check-characterisation` draws the sized CS half again with other fixed seeds and holds its
pair variance at each bias inside the 99 % sampling interval of the committed constants. It
takes about 3 s.

## Technology constants

Each constant is taken at every corner of the specification, without mismatch. K' and V_T come
from equation (2) as a straight line of √I against |V_GS| over V_OD 0.3 to 0.6 V, on W 10 µm
L 10 µm. K_ds and φ_o come from equation (7), fitted to r_ds over L 1 to 30 µm at V_OD 0.2 V.

| corner | K' pmos (µA/V²) | V_T pmos (V) | γ pmos (V^½) | K' nmos (µA/V²) | V_T nmos (V) | vdss of the CS half (V) | gm/I of the CS half (1/V) |
|---|---|---|---|---|---|---|---|
| tt | 25.1 | 0.641 | 1.01 | 95.4 | 0.584 | 0.210 | 6.82 |
| ss_hot | 15.8 | 0.541 | 1.02 | 56.2 | 0.496 | 0.259 | 5.47 |
| fs_hot | 16.1 | 0.517 | 1.00 | 61.9 | 0.435 | 0.257 | 5.52 |
| ff_cold | 35.3 | 0.670 | 0.97 | 139.5 | 0.617 | 0.178 | 8.10 |
| sf_cold | 34.5 | 0.695 | 0.98 | 125.2 | 0.683 | 0.179 | 8.02 |

The CS half is read at 100 nA and |V_DS| 1.0 V. With the constants of L 10 µm above, the square
law reproduces its current within 2.1 % at the measured |V_GS| at every corner (arithmetic on
the record of commit 61a07f0). With the
constants fitted at the half's own length of 30 µm (the record's by_length entries), which the
sizing uses, it reads 3.0 % low at tt and 4.1 % and 4.3 % low at ff_cold and sf_cold.

K' depends on the threshold it is read against. PSP's own threshold (the operating-point value
vth) of both the W 10 µm L 10 µm device and the CS half is 0.690 V at tt, 49 mV above the V_T
of (2), and read against it the CS half gives K' of about 37 µA/V². The threshold comes from
doc/runs/psp_vth.sp, an ngspice operating point at tt (`PDK=ihp-sg13g2 ngspice -b psp_vth.sp`,
ngspice-45, 2026-12-22).

Equation (7) fits the pmos badly. λ does not fall as 1/L, so K_ds rises about three times from
L 2 µm to L 30 µm, and φ_o comes out negative at every corner (−0.14 to −0.16 V). The pooled fit
leaves an rms residual of 72 to 76 %. The record keeps the constants per length, and the sizing
must use those at its own length, with the rout bench as the judge.

Junction capacitance of the kit's default drain is 0.24 to 0.30 fF per µm of width, and overlap
capacitance 0.16 to 0.18 fF/µm (pmos). The length of 30 µm lies past the kit's stated range
of 0.4 to 10 µm (pmosHV_minL and pmosHV_maxL in the kit's sg13g2_tech.json of its KLayout
device library), so every figure at that length is an extrapolation of the model.

## Predicted spread of the unit

From the pmos constants and the CS half's gm/I at each corner, one unit of two halves has the
σ/I below. The mc bench reads unit 8 against the mean of 14 others, which widens σ by
√(1 + 1/14), and that figure is given beside signoff's measurement of the array
(doc/fbdac4_array.md).

| corner | predicted iunit_rel σ/mean | measured by signoff, 40 samples |
|---|---|---|
| tt | 0.256 % (0.249 to 0.263) | 0.228 % |
| ss_hot | 0.210 % (0.203 to 0.216) | 0.188 % |
| fs_hot | 0.211 % (0.205 to 0.218) | 0.190 % |
| ff_cold | 0.300 % (0.293 to 0.308) | 0.267 % |
| sf_cold | 0.298 % (0.290 to 0.305) | 0.265 % |

Every corner reads about 11 % below the prediction. A σ from 40 samples spreads by about 11 %,
and the five corners share the same 40 seeds, so the five readings are one draw and not five.
