# The VSWON generator

Every on switch of fbdac4 has its gate at VSWON, so VSWON sets where the switch and the current
source sit in their saturation windows. This guide describes the generator that makes VSWON from
the kit's devices, the command that measures its DC side, and what its figures show. The switching
side (the kick of a 0 to 15 event and its recovery) is not shown yet; the next issue adds it.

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
| TOP1 | sg13_hv_nmos | 0.3 | 10 | VDD, VDD, MID, VSS |
| TOP2 | sg13_hv_nmos | 0.3 | 10 | MID, MID, GATE, VSS |
| BOTTOM | sg13_hv_pmos | 0.3 | 10 | VSS, VSS, GATE, GATE |
| FOLLOWER | sg13_hv_pmos | 3 | 10 | VSS, GATE, VSWON, VSWON |

BIASA and BIASB are a copy of one unit source, the two halves of the sizing file's CS with their
gates on VBP, so they carry I_u (200 nA) into VSWON at every corner. The FOLLOWER is a PMOS source
follower from GATE to VSWON whose drain goes to VSS. GATE comes from a string of two NMOS diodes
over one PMOS diode between VDD and VSS, which needs no bias current of its own. The string puts
GATE near a third of VDD, and the mix of NMOS and PMOS diodes moves it with the difference of
their thresholds. The follower at W/L 0.3 works near its zero-temperature-coefficient point, so
that its VSG changes little from -40 to 125 C. The PMOS diode and the follower sit in wells of
their own, tied to their sources. There is no capacitor in the subcircuit; the block adds its
capacitor from VSWON to VDD.

## Why it sinks the charge

Each switch that turns on pushes its gate charge into VSWON, about 4.3 fC, and a busy loop at the
2 MHz clock adds up to about 35 nA on average (130 nA for the 0 to 15 overload pattern). That charge
has to leave through a device whose current rises with it. Here it is the follower: a higher VSWON
raises its VSG, and its drain current to VSS grows by the injected current while the bias copy
stays at I_u. A fixed current sink could not take a sustained current, and two replica branches in
series would float. The price is the shift of the level, set by the follower's transconductance.

## Running it

Run the generator at every corner of `signoff/fbdac4.limits.toml` with

```
.venv/bin/python -m temper.cli vswon --workers 3
```

or `make vswon`. The command writes the subcircuit and one deck per run into `build/vswon`
(`--work DIR` moves it). At each corner it runs one nominal deck, with operating points at 0, 35
and 130 nA forced into VSWON, and 40 Monte Carlo decks with the kit's mismatch models on the seeds
`spice.SEEDS[480:520]`. Each operating point starts from a `.nodeset`, and a log in which ngspice
fell back to a transient operating point is refused. The command prints `corner_name = value`
lines, the table below and a PASS or FAIL line for each check, and it exits 1 when a check fails.

The checks take their limits from the `[vswon]` table of `spec/fbdac4.toml`, the values that the
sizing procedure assumed.

| check | limit |
|---|---|
| level against the sizing file's `vswon_v`, at every corner | within 25 mV |
| level with 35 nA forced in, against `vswon_v`, at every corner | within 25 mV |
| standard deviation of the level over the 40 samples, at every corner | at most 3 mV |
| current from VDD at tt | at most 0.45 uA |

## Figures

This run was made on commit 88ac9ee on 2026-12-23 with the command above. Errors and shifts are
in mV, the other rows in the unit given.

| figure | tt | ss_hot | fs_hot | ff_cold | sf_cold |
|---|---|---|---|---|---|
| target `vswon_v`, V | 1.828 | 1.752 | 1.788 | 1.957 | 1.726 |
| window low edge, V | 1.534 | 1.726 | 1.761 | 1.430 | 1.591 |
| window high edge, V | 2.129 | 1.777 | 1.815 | 2.499 | 1.862 |
| level, V | 1.862 | 1.732 | 1.760 | 1.952 | 1.721 |
| error, mV | 33.5 | -19.5 | -27.7 | -4.9 | -4.7 |
| error with 35 nA, mV | 54.7 | 6.2 | -2.4 | 13.0 | 12.7 |
| Monte Carlo mean, V | 1.862 | 1.733 | 1.761 | 1.953 | 1.721 |
| Monte Carlo sigma, mV | 3.08 | 3.07 | 3.09 | 3.10 | 2.98 |
| shift with 35 nA, mV | 21.2 | 25.7 | 25.4 | 17.8 | 17.4 |
| shift with 130 nA, mV | 68.0 | 86.6 | 84.9 | 57.0 | 58.5 |
| current, uA | 0.264 | 0.237 | 0.256 | 0.338 | 0.221 |

The current check passes with 0.19 uA to spare. The other three checks fail. The level misses its
25 mV budget by 8.5 mV at tt and by 2.7 mV at fs_hot. With 35 nA forced in it misses by 29.7 mV at
tt. The spread misses its 3 mV by up to 0.10 mV at four corners.

## What is not yet shown

- The level does not yet meet its budget at tt and fs_hot. The targets rise by about a third of a
  volt for each volt of VDD and change little with temperature, while they follow the PMOS
  threshold of the switch. The generator's level sits about 45 mV higher at tt, relative to the
  other four corners, than the targets do.
- The follower is at W/L 0.3, where its VSG barely moves with temperature but its
  transconductance at 200 nA is low, so 35 nA shifts the level by 17 to 26 mV instead of the 5 to
  7 mV of a follower in weak inversion. A follower in weak inversion drifts with temperature and
  puts the hot corners about 70 mV apart from the cold ones.
- The switching side: the kick that a 0 to 15 event puts on VSWON, the capacitor from VSWON to
  VDD, and the output error within the settle row's 250 ns. The next issue adds these runs.
- The layout: the PMOS diode and the follower need wells of their own.
