# The sat bench

The sat_margin row of the specification asks that every device of fbdac4 that carries current
stays at least 50 mV past its saturation edge, at codes 0 and 15, at every corner, both output
levels (vout 1.0 and 2.3 V) and every one of the 40 mismatch samples. The sat bench measures that
margin. It is a command bench of signoff/fbdac4.toml, so signoff starts it once for each corner,
sample and output level, 400 runs in all, and judges the figure `margin_mv` that it prints.

## What is judged

The margin of a device is |vds| − |vdss| in mV, where vdss is the saturation voltage that the
kit's PSP model reports at the device's own bias. At a margin of zero the device sits on its
edge.

| group | devices | judged at |
|---|---|---|
| cs | both halves of each of the 15 unit sources (drain X_k, gate VBP, source VDD) | codes 0 and 15 |
| master | both halves of the diode-connected master on VBP | codes 0 and 15 |
| switch | SW_k, from X_k to OUTP, and SWB_k, from X_k to OUTN | SW_k at code 15, SWB_k at code 0 |
| generator | every device of the VSWON generator but FOLLOWER1 | codes 0 and 15 |

The dummies, the drivers, the decoupling gates and the off switch of each pair carry no current
at DC and are not judged. The generator's follower is drawn as two devices in series with one gate
(FOLLOWER1 on the VSWON side, FOLLOWER2 on the DRAIN side). Such a stack works as one longer
device whose source-side segment sits in triode by construction, so the bench judges the stack by
the margin of its drain-side segment alone. That reading is pessimistic, since the drain-side
segment leaves its own saturation before the stack as a whole does. Every judged device of the
generator keeps more than 270 mV at every corner all the same. Judging a stack at the edge of the
equivalent single device (the same W and the stack's total L) is not built yet.

The bench also prints `gate_error_uv`, the largest distance of a switch gate from the rail that
its driver holds it at (VSWON for an on switch, VDD for an off one), in µV. It shows that the
driver's pull-down, whose source sits at VSWON and loses gate drive to body effect, still pulls the
on switch's gate all the way down at DC.

## How the devices are found

signoff hands the bench a netlist in which it may renumber the devices: today the schematic, and
the extracted netlist once the block is laid out. The bench flattens the subcircuit fbdac4 and
finds every kit MOS by its model, its gate net and the pair of its drain and source nets, taken
either way round. It holds them against a map that is written from the block's own device tables
(temper/block/roles.py), in which the halves of a unit share one entry. An inner net of the
generator is named XGENERATOR_NET, as signoff's extraction names inner nets. The run fails, and
prints no figure, when:

- a device has nets that the map does not know, or a map entry has more or fewer devices than the
  block has;
- an element of the block is neither a subcircuit, a kit MOS nor a parasitic resistor or
  capacitor, which stops an ideal source inside the block;
- the ports of fbdac4 are not in the block's order;
- the operating point does not converge (the transient fall-back of ngspice is switched off, and
  a log that shows it is refused), or any figure of the log is missing or not a number.

## Bench conditions

The deck includes the header and the netlist from signoff and the integrator load model of
benches/load_model.sp, and holds only bench elements around the block.

| element | value |
|---|---|
| VDD | {vdd} of the corner |
| IREF | the sizing file's unit current (200 nA), sunk from VBP |
| loads | the integrator load model on OUTP and OUTN, to a source at {vout} |
| D_k and DB_k | code 15: every D_k at VDD and every DB_k at 0; code 0: the reverse |
| start | `.nodeset` of VBP at VDD − 1.1 V and VSWON at VDD − 1.45 V |

Code 15 is read first, then every data source is swapped and code 0 is read. At code 15 the
load's R_vg lifts OUTP by 15·I_u·R_vg, about 12 mV above {vout}, and OUTN by as much at code 0.

## Running it

signoff runs the bench in `signoff run signoff/fbdac4.toml`. To run the bench alone at every
corner and sample on the schematic, run

```
signoff sim signoff/fbdac4.toml sat --schematic
```

and add `--corner fs_hot` for one corner. To run it on a netlist of your own, give the netlist,
a header with the models, the temperature and the parameters vdd and vout, and a folder:

```
.venv/bin/python -m temper.block.sat_bench --netlist cells.spice --header header.spice --work build/sat
```

It prints these figures and a last line that names the device with the least margin:

| figure | meaning |
|---|---|
| margin_mv | least margin of every judged device at both codes, mV; the row judges it |
| margin_cs_mv, margin_master_mv, margin_switch_mv, margin_generator_mv | least margin of each group, mV |
| gate_error_uv | largest distance of a switch gate from its rail, µV |

## Check against a single device

tests/test_sat_bench.py runs the bench's own deck at tt (3.3 V, 27 °C, vout 2.3 V, nominal
models) with the terminal voltages of SW8 and of one half of unit 8 printed at code 15, then
simulates each of the two devices alone at those voltages. The bench's margins must equal the
lone devices' within 0.05 mV. In the CI run of commit 7a5bd3b they read 306.72 mV for SW8 and
262.60 mV for the CS half. A reading of the wrong device, of vdss − vds or of volts for millivolts
fails it.

## Figures on the schematic

These figures come from `signoff run signoff/fbdac4.toml` in CI on commit 7a5bd3b
(2026-12-23), read from the logs of its 400 runs of the bench. Each row gives the least of each
figure over the 40 samples, and the largest gate error.

| corner | vout, V | least margin, mV | sample, device, code | cs, mV | master, mV | switch, mV | generator, mV | gate error, µV |
|---|---|---|---|---|---|---|---|---|
| tt | 1.0 | 251.3 | 15, cs11, 0 | 251.3 | 786.4 | 1580.3 | 447.8 | 0.0007 |
| tt | 2.3 | 244.2 | 15, cs11, 0 | 244.2 | 786.4 | 287.6 | 447.8 | 0.0007 |
| ss_hot | 1.0 | 85.7 | 21, cs4, 15 | 85.7 | 746.0 | 1348.4 | 344.6 | 0.21 |
| ss_hot | 2.3 | 56.0 | 27, sw10, 15 | 78.3 | 746.0 | 56.0 | 344.6 | 0.21 |
| fs_hot | 1.0 | 96.5 | 21, cs4, 15 | 96.5 | 718.2 | 1339.4 | 277.5 | 0.29 |
| fs_hot | 2.3 | 47.2 | 27, sw10, 15 | 89.1 | 718.2 | 47.2 | 277.5 | 0.29 |
| ff_cold | 1.0 | 470.4 | 21, cs4, 15 | 470.4 | 783.4 | 1726.1 | 476.2 | 0.00001 |
| ff_cold | 2.3 | 434.3 | 27, sw10, 15 | 462.7 | 783.4 | 434.3 | 476.2 | 0.00001 |
| sf_cold | 1.0 | 149.8 | 15, cs11, 0 | 149.8 | 811.1 | 1447.7 | 548.8 | 0.00002 |
| sf_cold | 2.3 | 143.2 | 15, cs11, 0 | 143.2 | 811.1 | 154.4 | 548.8 | 0.00002 |

The row misses at fs_hot by 2.8 mV: the on switch of unit 10 in sample 27 keeps 47.2 mV at
vout 2.3 V. At ss_hot the same switch keeps 56.0 mV, and every other corner leaves 143 mV or more.
The misses lie with the switch at the top of the output range, where the switch's edge is the low
edge of the VSWON window, because the generator sits below its target at the hot corners
(*The VSWON generator*, doc/vswon-generator.md). The CS keeps at least 78.3 mV at these five
corners, the master and the generator several hundred millivolts. At the 3.0 V crossings of the
ranges, which the table leaves out, the row fails, on the on switch at ff and tt at 125 °C and on
the current source at ss at −40 °C. Every switch gate sits within 0.3 µV of
its rail, VSWON for an on switch and VDD for an off one, so the drivers reach their rails at DC at
every corner.

## The halved-CS fault

The fault halved_cs_sat of signoff/fbdac4.toml plants tests/faults/halved_cs.patch in a copy of
the project, which halves the units' CS length (21.175 to 10.59 µm) and keeps the master's, and
rebuilds the netlists with `make promote layout`. Every unit, and the generator's copy of a unit,
then carries about twice I_u. The switch of each unit needs a larger VSG at that current, so X
rises and the CS loses headroom while the switch gains it. In the CI run of commit 7a5bd3b the
patched block reads:

| corner | least margin at vout 1.0 V, mV | least margin at vout 2.3 V, mV | switch at vout 2.3 V, mV |
|---|---|---|---|
| tt | 132.7 | 126.2 | 377.4 |
| ss_hot | −51.5 | −57.6 | 165.9 |
| fs_hot | −40.7 | −46.9 | 156.4 |
| ff_cold | 365.0 | 357.8 | 510.7 |
| sf_cold | 47.0 | 41.0 | 229.6 |

The least margin is a CS half at every corner, and 187 of the 400 runs fall below 50 mV. signoff
credits no catch, because the row already misses without the patch (47.2 mV at fs_hot), so
halved_cs_sat stands in signoff/pending until the row is met.
