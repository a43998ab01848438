# The VSWON generator

Every on switch of fbdac4 has its gate at VSWON, so VSWON sets where the switch and the current
source sit in their saturation windows. This guide describes the generator that makes VSWON from
the kit's devices, the command that measures its DC side, and what its figures show. The committed
generator is not stable. Its flipped follower oscillates with the capacitor from VSWON to VDD at
every corner while a code is held, so VSWON and both output currents never settle.

## The circuit

The subcircuit `fbdac4_vswon` has four ports and is written from the table in
`temper/block/vswon.py` through `temper/templates/fbdac4_vswon.spice.j2`.

| port | what it is |
|---|---|
| VDD | supply |
| VSS | ground |
| VBP | the master's diode node; the generator draws its bias from it and needs no pin of its own |
| VSWON | the level for the switch gates |

| device | model | W, um | L, um | drain, gate, source, bulk |
|---|---|---|---|---|
| BIASA, BIASB | sg13_hv_pmos | 0.785 | 21.175 | VSWON, VBP, VDD, VDD |
| REFERENCE | sg13_hv_pmos | 0.3925 | 21.175 | REF, VBP, VDD, VDD |
| TOP1 | sg13_hv_nmos | 0.37 | 10 | VDD, VDD, MID, VSS |
| TOP2 | sg13_hv_nmos | 0.37 | 10 | MID, MID, GATE, VSS |
| BOTTOM | sg13_hv_pmos | 0.3 | 6 | VSS, VSS, GATE, GATE |
| FOLLOWER1 | sg13_hv_pmos | 1.14 | 10 | FOLLOW, GATE, VSWON, VSWON |
| FOLLOWER2 | sg13_hv_pmos | 1.14 | 10 | DRAIN, GATE, FOLLOW, VSWON |
| SINKDIODE | sg13_hv_nmos | 4 | 10 | REF, REF, VSS, VSS |
| SINK | sg13_hv_nmos | 4 | 10 | DRAIN, REF, VSS, VSS |
| SHUNT | sg13_hv_nmos | 1 | 1 | VSWON, DRAIN, VSS, VSS |

BIASA and BIASB are a copy of one unit source, the two halves of the sizing file's CS with their
gates on VBP, so they carry I_u (200 nA) into VSWON at every corner. REFERENCE is a copy of a
quarter of a unit, so it carries I_u/4, and SINKDIODE and SINK mirror that current into DRAIN.
GATE comes from a string of two NMOS diodes over one PMOS diode between VDD and VSS, which needs
no bias current of its own. The string puts GATE near a third of VDD, and the mix of NMOS and PMOS
diodes moves it with the difference of their thresholds. FOLLOWER1 and FOLLOWER2 form one PMOS
follower from GATE to VSWON, W/L 0.057, drawn as two devices in series so that its area, and not
the kit's 10 um length, sets its mismatch. It carries the fixed I_u/4, so its VSG does not depend
on what the switches push into VSWON. The PMOS diode and the follower sit in wells of their own,
tied to their sources (the follower's to VSWON). There is no capacitor in the subcircuit; the
block adds its capacitor from VSWON to VDD.

## Why it sinks the charge

Each switch that turns on pushes its gate charge into VSWON, about 4.3 fC, and a busy loop at the
2 MHz clock adds up to about 35 nA on average (130 nA for the 0 to 15 overload pattern). That charge
has to leave through a device whose current rises with it. Here it is SHUNT: the follower and the
sink form a flipped follower, in which a rise of VSWON raises the follower's VSG, lifts DRAIN and
turns SHUNT on harder, so SHUNT takes the injected current to VSS while the follower keeps I_u/4
and the bias copy keeps I_u. At rest SHUNT carries the difference, about 150 nA. A fixed current
sink could not take a sustained current, and two replica branches in series would float. The loop
makes the level's DC shift small, as the table below shows, but the loop has no phase margin and
oscillates.

## Running it

Run the generator at every corner of `signoff/fbdac4.limits.toml` with

```
.venv/bin/python -m temper.cli vswon --workers 3
```

or `make vswon`. The command writes the subcircuit and one deck per run into `build/vswon`
(`--work DIR` moves it). At each corner it runs one nominal deck, with operating points at no
forced current and at the currents that a busy loop (17.5 fC a clock) and the 0 to 15 overload
pattern (65 fC a clock) push into VSWON at the `clock_hz` of `spec/fbdac4.toml`, 35 and 130 nA at
2 MHz, and 40 Monte Carlo decks with the kit's mismatch models on the seeds
`spice.SEEDS[480:520]`. Each operating point starts from a `.nodeset`, and a log in which ngspice
fell back to a transient operating point is refused. The command prints `corner_name = value`
lines, the table below and a PASS or FAIL line for each check, and it exits 1 when a check fails.

The checks take their limits from the `[vswon]` table of `spec/fbdac4.toml`, the values that the
sizing procedure assumed.

| check | limit |
|---|---|
| level against the sizing file's `vswon_v`, at every corner | within 25 mV |
| level at the busy loop (35 nA forced in), against `vswon_v`, at every corner | within 25 mV |
| standard deviation of the level over the 40 samples, at every corner | at most 3 mV |
| current from VDD at tt | at most 0.45 uA |

## Figures

These are DC operating points, which the block leaves when the loop oscillates. This run was made
with `make vswon WORKERS=8` on commit 45c9082 on 2026-12-23. It gave the same table as the runs on
commits 541896d and 8dcce30. Errors and shifts are in mV, the other rows in the unit given.

| figure | tt | ss_hot | fs_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|
| target `vswon_v`, V | 1.828 | 1.752 | 1.788 | 1.957 | 1.726 |
| window low edge, V | 1.534 | 1.726 | 1.761 | 1.430 | 1.591 |
| window high edge, V | 2.129 | 1.777 | 1.815 | 2.499 | 1.862 |
| level, V | 1.867 | 1.743 | 1.765 | 1.948 | 1.742 |
| error, mV | 39.4 | -8.6 | -22.7 | -8.9 | 16.1 |
| error at the busy loop, mV | 39.4 | -8.5 | -22.7 | -8.9 | 16.1 |
| Monte Carlo mean, V | 1.869 | 1.744 | 1.766 | 1.949 | 1.743 |
| Monte Carlo sigma, mV | 4.56 | 4.67 | 4.69 | 4.50 | 4.54 |
| shift at the busy loop (35 nA), mV | 0.03 | 0.03 | 0.03 | 0.02 | 0.02 |
| shift at the overload (130 nA), mV | 0.08 | 0.10 | 0.10 | 0.07 | 0.07 |
| current, uA | 0.345 | 0.304 | 0.330 | 0.451 | 0.288 |

The current check passes with 0.105 uA to spare at tt; at ff_cold the generator takes 0.451 uA.
The other three checks fail. The level misses its 25 mV budget by 14.4 mV at tt, with or without
the 35 nA, and meets it at the other four corners. The spread misses its 3 mV by 1.5 to 1.7 mV at
every corner.

## In the block's sat row

The sat bench (*The sat bench*, doc/sat-bench.md) judges the on switches at the level that this
generator sets. At fs_hot the level lies 22.7 mV below its target and only 4 mV above the window's
low edge in the table, and the sat_margin row misses there, at 47.2 mV for the on switch of one
sample of 40 at vout 2.3 V. At ss_hot, 8.6 mV below its target, the row holds with 56.0 mV.

## What is not yet shown

- The level does not yet meet its budget at tt. The targets rise by about a third of a volt for
  each volt of VDD and change little with temperature, while they follow the PMOS threshold of
  the switch. The generator's level sits about 45 mV higher at tt, relative to the other four
  corners, than the targets do, so no offset of the string or the follower puts all five corners
  inside 25 mV.
- The spread is above 3 mV. The string's devices are 2 to 4 um² each and their mismatch reaches
  GATE directly; larger string devices, drawn in series, are the next step.
- A stable output stage. Until there is one, the kick of a 0 to 15 event and the output error
  within 250 ns cannot be met.
- The layout: the PMOS diode and the follower need wells of their own.
