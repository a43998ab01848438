# fbdac4 and temper

fbdac4 is the 4-bit unary current-steering feedback DAC of a second-order continuous-time
delta-sigma modulator, drawn on the 3.3 V devices of IHP SG13G2. Fifteen unit PMOS current
sources of about 200 nA each are steered by switch pairs into the two integrator inputs, so the
differential output current is (2k − 15)·I_u for thermometer code k.

temper is the Python tool for the unit current cell. It is built to size the cell by the
extended procedure of *Mismatch and Dynamic Modeling of Current Sources in Current-Steering CMOS
D/A Converters: An Extended Design Procedure* (Albiol, González, Alarcón), draw it and hand it
over. Today it characterises the kit's hv devices, writes the unit-source array's netlist and
Magic layout from a provisional sizing file, and checks the drawn array. It does not size the
cell yet.

## What is built

| cell | contents | views |
|---|---|---|
| fbdac4_array | 15 unit sources and the master, each one sg13_hv_pmos of the full length drawn as two parallel halves at point-symmetric sites; one ring of dummies; n-tap strips between device columns inside an n-tap ring on VDD; a p-tap ring on VSS | cells/fbdac4_array.spice, build/gds/fbdac4_array.gds |
| fbdac4 | the whole block (switches, drivers, bias, decoupling) | not drawn yet |

The array's pins are VDD, VSS, VBP and X1 to X15, labelled on metal in the top cell. VBP is the
gate bus, set by the diode-connected master. The sizing is provisional until the procedure
writes design/fbdac4.sizing.json: W 6 µm as two halves of 3 µm, L 30 µm, I_u 200 nA.

## The tool

| command | what it does |
|---|---|
| `temper netlist` | writes the array's schematic netlist from design/fbdac4.sizing.json |
| `temper layout` | writes the array's Magic Tcl from the placement and runs Magic to GDS |
| `temper check-layout GDS` | checks the tap rings, the unit centroids and the dummies of the drawn array |
| `temper characterise` | extracts mismatch and technology constants of the kit's hv devices into data/sg13g2_hv.json (doc/characterisation.md) |

## Tools you need

- ngspice (45 or later), Magic, netgen and KLayout on PATH.
- The IHP SG13G2 process kit under `$PDK_ROOT/ihp-sg13g2`.
- `signoff`, the sign-off command of the machine. It runs DRC, LVS, extraction, the benches on
  the extracted netlists at the corners and samples of the specification, and the planted
  faults. Only SIGNOFF PASS, its last line, means the design is signed off. SIGNOFF OPEN means
  that everything that failed stands in signoff/pending.
- Python 3.11 or later with the venv module. On Debian the module is the package python3-venv.

## Set-up and use

```
make         # netlists, layout, the own layout check, then the whole sign-off
make test    # the unit tests of temper
```

`make` expects the Python packages of pyproject.toml in `.venv` or in the Python on PATH. To
create the environment as CI does:

```
python3 -m venv .venv && .venv/bin/pip install -e ".[test]"
```

Other targets:

| target | what it does |
|---|---|
| `make netlists` | writes build/cells/fbdac4_array.spice from the sizing file |
| `make layout` | writes build/layout/fbdac4_array.tcl and runs Magic to build/gds/fbdac4_array.gds |
| `make check-layout` | runs `temper check-layout` on the array's GDS: closed tap rings, unit centroids at the array centre within 0.1 µm, a full ring of dummies |
| `make characterise` | extracts the kit's mismatch and technology constants into data/sg13g2_hv.json and doc/characterisation/ (about 30 s) |
| `make check-characterisation` | redraws the sized CS half with other seeds and holds it to the committed constants |
| `make promote` | copies the built netlists over the committed ones in cells/ |
| `make signoff` | `signoff run signoff/fbdac4.toml` after building the views |

Every generator writes under build/. The committed netlists in cells/ must equal the built ones,
which signoff's rebuilt check compares. After a change to the sizing or the generator, you must
run `make promote` and commit cells/.

## Specification and open items

The specification is signoff/fbdac4.limits.toml, a locked copy that is never edited.
signoff/fbdac4.toml includes it and names the cells, benches and simulation settings. Every
figure not met yet, and every part of the study not built yet, stands in signoff/pending, which
CI prints. No release is cut while it holds a row.

## CI

`.ci/run` installs the Debian packages and the Python environment, runs `make test`, builds
the netlists and the layout from source, runs `make check-layout` and
`make check-characterisation`, runs `signoff run signoff/fbdac4.toml` whole, prints
signoff/pending and the time of each stage, and fails when any stage fails.
