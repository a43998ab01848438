# fbdac4_array: the unit-source array

The array holds the 15 unit current sources of fbdac4 and the diode-connected master that sets
their gate bus VBP. Every source is one sg13_hv_pmos of the full length, drawn as two parallel
halves of W/2 at sites that are point-symmetric about the array centre, so the centroid of every
unit and of the master falls on the centre and a linear gradient cancels. The sizing comes from
`temper size` through design/fbdac4.sizing.json, W 1.57 µm as two halves of 0.785 µm and
L 21.175 µm at I_u 200 nA ([Design procedure of the current cell](procedure.md)).

## Pins

| pin | function |
|---|---|
| VDD | sources, n-well and n-taps |
| VSS | p-tap ring (substrate) |
| VBP | gate bus, drain and gate of the master, from which the bias generator sinks IREF |
| X1 to X15 | drains of the units, to the switch pairs of the block |

## Layout

The core is 16 × 2 sites with one ring of dummy sites, 18 × 4 sites in all. A site is one half
device. The core shape is a parameter of the placement, and an 8 × 4 core is drawn by the same
code. Dummies have gate, source, drain and bulk on VDD.

An n-tap strip runs between every two device columns and joins the n-tap ring in Metal1. The
strips keep every point of P+ active within the kit's latch-up distance of a well tie (rule LU.a,
20 µm), which a ring alone cannot do for four columns of 21 µm long devices. A p-tap ring on VSS encloses the
n-well. Every drain reaches a Metal3 lane above its column through a Metal2 stub, and each lane
ends on a Metal2 track above the array that carries the pin label. Both halves of a unit sit in
different columns and are joined on their track. Rule values come from the kit's KLayout rule
table and the generator's rule set, and the devices are drawn by the kit's Magic generator.

Signoff does not judge the rings or the centroids, so `temper check-layout` reads the GDS that
Magic wrote and checks them. You run it with `make check-layout`. It traces every device's drain
through the drawn contacts and metals to the labels X1 to X15 and VBP. It fails when a unit
does not have exactly two halves, when a unit's gate-area centroid lies more than 0.1 µm from
the array centre, when a tap ring has a gap in its tap, contact row or Metal1, or when an edge
site of the grid is not a dummy. Every place it reports is in µm.

The bounding box below was read from the GDS that `make layout` wrote on commit d7fc7f1
(2026-12-23), and the site pitch from the plan of the same commit. The area is the product of
the two sides of the bounding box, which the area_array row judges. A site is 12.8 times longer
than it is wide, so the array, 18 sites high and 4 wide, is about twice as wide as it is high.

| figure | value |
|---|---|
| bounding box | 96.90 µm × 46.33 µm |
| area (area_array, at most 20 000 µm²) | 4 489 µm² |
| site pitch | 23.24 µm × 1.815 µm |

## Measured results

The figures below come from `make netlists layout` and `signoff run signoff/fbdac4.toml` in a
clone of commit d7fc7f1 (2026-12-23), on the extracted netlist of the array. The mc bench
holds every drain 1.0 V below VDD, sinks 200 nA from VBP and reads the 15 unit currents.
sigma_i is the sigma/mean of iunit_rel, unit 8 over the mean of the other 14, over 40
fixed-seed samples.

| corner | sigma_i (at most 0.006) |
|---|---|
| tt | 0.00430 |
| ss_hot | 0.00380 |
| fs_hot | 0.00383 |
| ff_cold | 0.00483 (worst) |
| sf_cold | 0.00479 |

The cold corners are the worst, and every corner meets the row with the worst 20 % below the
limit. The stretch row dnl reads 0.0058 to 0.0143 LSB over the 40 samples at tt (at most 0.1).
DRC, LVS, PEX and the rebuilt check pass on the same run, and `make compare-sigma` after it holds
the model's σ/I within 2.8 to 6.6 % of these figures ([Design procedure of the current
cell](procedure.md), section σ/I against sign-off).

## Estimate from the model cards

The kit draws, for every device, a threshold shift of 4.5 mV·µm/√(WL), a mobility factor of
0.4 %·µm/√(WL) and absolute width and length changes of 3 nm each. For a half of
0.785 µm × 21.175 µm (16.62 µm²) at gm/I = 4.48 /V the terms are given below. The gm/I is PSP's
operating point of the half at 100 nA and |V_DS| 1.0 V at tt in the characterisation record
(*Characterisation of the hv MOS devices*, section Small-signal values of the cell devices).

| term | σ of the half's current |
|---|---|
| threshold, gm/I × 4.5 mV·µm/√16.62 µm² | 0.495 % |
| mobility, 0.4 %·µm/√16.62 µm² | 0.098 % |
| width, 3 nm / 0.785 µm | 0.382 % |
| length, 3 nm / 21.175 µm | 0.014 % |
| total, one half | 0.633 % |

A unit is two halves, so σ/I = 0.448 %. The row's ratio against the mean of 14 others adds a
factor √(1 + 1/14) = 1.035, which gives 0.463 % at tt against 0.430 % measured. A σ from 40
samples has a relative spread of about 11 %, so the two agree. At this width the width term is
about a third of the variance, and it does not change with the length.

## 8 × 4 core

The placement draws an 8 × 4 core when the sizing file asks for it. With that core in the sizing
file of a copy of commit d7fc7f1, `make netlists layout` and `signoff run signoff/fbdac4.toml
--only drc,lvs,spec` (2026-12-23) passed DRC and LVS, measured 143.38 µm × 31.81 µm (4 561 µm²),
and read sigma_i of 0.00466 at tt and 0.00519 at ff_cold. The 16 × 2 core is the design because
it is nearer to square. CI does not run the 8 × 4 core.
