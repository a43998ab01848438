# fbdac4 and temper

fbdac4 is the 4-bit unary current-steering feedback DAC of a second-order continuous-time
delta-sigma modulator, drawn on the 3.3 V devices of IHP SG13G2. Fifteen unit PMOS current
sources of about 200 nA each are steered by switch pairs into the two integrator inputs, so the
differential output current is (2k − 15)·I_u for thermometer code k.

temper is the Python tool for the unit current cell. It is built to size the cell by the
extended procedure of *Mismatch and Dynamic Modeling of Current Sources in Current-Steering CMOS
D/A Converters: An Extended Design Procedure* (Albiol, González, Alarcón), draw it and hand it
over. Today it characterises the kit's hv devices, sizes the simple and the cascoded cell by the
procedure, evaluates the static and the dynamic model of the cell, holds the models against
ngspice and against sign-off, writes the netlists and the Magic layout of the unit-source array
from the sizing file, and checks the drawn array.

| cell | contents | views |
|---|---|---|
| fbdac4_array | 15 unit sources and the master, each one sg13_hv_pmos of the full length drawn as two parallel halves at point-symmetric sites, one ring of dummies, n-tap strips between device columns inside an n-tap ring on VDD, and a p-tap ring on VSS | cells/fbdac4_array.spice, build/gds/fbdac4_array.gds |
| fbdac4 | the whole block: the array, 15 switch pairs with their drivers between VDD and VSWON, the VSWON generator and its decoupling to VDD; pins VDD, VSS, VBP, OUTP, OUTN, VSWON, D1 to D15, DB1 to DB15 | cells/fbdac4.spice (schematic; not laid out yet) |

The array's pins are VDD, VSS, VBP and X1 to X15, labelled on metal in the top cell. VBP is the
gate bus, set by the diode-connected master. `temper size` writes the sizing file
design/fbdac4.sizing.json. Each unit and the master are one CS of W 1.57 µm, drawn as two halves
of 0.785 µm, and L 21.175 µm at I_u 200 nA, and the switches are W 1 µm L 0.5 µm. The procedure is
described in [Design procedure of the current cell](doc/procedure.md) and the array in
[fbdac4_array: the unit-source array](doc/fbdac4_array.md).

## Set-up

You need the following on the machine:

- ngspice 45 or later, Magic, netgen and KLayout on PATH.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- `signoff`, the sign-off command of the machine. It runs DRC, LVS, extraction, the benches on
  the extracted netlists at the corners and samples of the specification, and the planted
  faults. Only SIGNOFF PASS, its last line, means that the design is signed off. SIGNOFF OPEN
  means that everything that failed stands in signoff/pending.
- Python 3.11 or later with the venv module. On Debian the module is the package python3-venv.

Create the Python environment as CI does:

```
python3 -m venv .venv && .venv/bin/pip install -e ".[test]"
```

`make` takes the Python of `.venv` when it exists, and otherwise the one on PATH, which must
then hold the packages of pyproject.toml. Two commands cover normal work:

```
make         # the sizing, netlists, layout, the own layout check, then the whole sign-off
make test    # the unit tests of temper
```

`make test` needs ngspice and the PDK, because many tests run short ngspice decks. It takes
about three minutes (165 s in the CI run of commit 7a5bd3b on 8 cores).

## Commands of temper

You run the tool as `temper COMMAND` from the root of the checkout (or as
`.venv/bin/python -m temper.cli COMMAND`), and `temper COMMAND --help` lists every option with
its default.

| command | what it does |
|---|---|
| `temper size [--spec FILE] [--limits FILE] [--record FILE] [--calibration FILE] [--out FILE] [--plot FILE]` | sizes the simple and the cascoded cell by the procedure, prints the figures of every corner, the binding row, the checks and the margin-based references of (15), and writes the sizing file (default design/fbdac4.sizing.json). `--plot` also writes the plot of CS area against overdrive. See [Design procedure of the current cell](doc/procedure.md). |
| `temper netlist [--sizing FILE] [--out DIR]` | writes the schematic netlists of the array, the two unit cells and the switched array from the sizing file into DIR (default build/cells). The last three are for the tool's own decks and are not signed off. |
| `temper layout [--sizing FILE] [--out DIR] [--script-dir DIR] [--script-only]` | writes the array's Magic Tcl from the placement into the script folder (`--script-dir`, default build/layout) and runs Magic, which writes fbdac4_array.gds into the GDS folder (`--out`, default build/gds). `--script-only` writes the Tcl and does not run Magic. |
| `temper check-layout GDS [--tolerance-um X]` | checks the tap rings, the unit centroids (at most X from the array centre, default 0.1 µm) and the dummies of the drawn array |
| `temper characterise [--check] [--workers N]` | extracts the mismatch and technology constants of the kit's hv devices into data/sg13g2_hv.json and the plots in doc/characterisation/. With `--check` it redraws the sized CS half with other seeds and holds it to the committed constants. See [Characterisation of the hv MOS devices](doc/characterisation.md). |
| `temper static [--case FILE] [--lines] [--json FILE]` | evaluates the static model of the simple and the cascoded cell at every corner of the specification, or of one case file. See [Static model of the current cell](doc/static-model.md). |
| `temper dynamic [--case FILE] [--calibration FILE] [--lines]` | evaluates the two-pole switching model of the simple cell at every corner, or of one case file, with the calibrated D/DB skews. See [Dynamic model of the current cell](doc/dynamic-model.md). |
| `temper transient [options]` | runs the 7→8 and 0→15 events of the switched array into the integrator load model and the disturbance of VBP and VSWON, and prints settling times, v_xi, v_oi and the disturbance figures. Its options are listed below. |
| `temper compare-inl [--work DIR] [--workers N]` | holds relation (3) against the INL yield of 20 000 DACs drawn from an ngspice Monte Carlo of the array |
| `temper compare-cell [--work DIR] [--workers N]` | holds the output resistance and the optimum switch bias of the model against ngspice runs of the unit cells at tt |
| `temper compare-edges` | holds the saturation window edges of the procedure against a nominal ngspice sweep of the unit cell at every corner |
| `temper vswon [--work DIR] [--workers N]` | runs the VSWON generator at every corner: its level against the sizing file's target, its shift with the charge of a busy loop and of the 0↔15 overload forced in at the `clock_hz` of spec/fbdac4.toml (35 and 130 nA at 2 MHz), its spread over 40 Monte Carlo samples and its current, each against the targets of spec/fbdac4.toml; exits 1 when a target is missed (see [The VSWON generator](doc/vswon-generator.md)) |
| `temper compare-sat [--work DIR] [--workers N]` | holds the saturation yield of (22) against an ngspice Monte Carlo of the switched array at three stress points |
| `temper compare-dynamic [--work DIR] [--calibration FILE] [--plot FILE] [--workers N]` | calibrates γ_X against the D/DB skew and holds the settling times of (27) at the zero and the optimum setting against transients of the switched array at tt and ss_hot |
| `temper compare-sigma [--signoff DIR] [--sizing FILE] [--record FILE] [--limits FILE] [--spec FILE]` | holds the model's σ/I of a unit at every corner against the sigma_i figures of the last sign-off run on the extracted array (report.json and spec/values.csv in DIR, default build/signoff/fbdac4), within three standard errors of a 40-sample σ (33.97 %), and prints each error against the 20 % of the stretch row predict_sigma |

`temper static` and `temper dynamic` print a table for each cell, with the corners as columns
and the unit in each row head. Every figure that a limit or target judges carries a verdict,
met or not met, with its margin. A figure that the model cannot give at a corner is marked in
the table, and its reason is listed below the table. With `--lines`, both commands print one
`corner.cell.name = value` line a figure instead (`corner.name = value` for the dynamic model),
which is the form for scripts. `temper static --json FILE` also writes the figures to a file.
The keys of the case files are listed in the two model guides.

The commands characterise, transient, compare-inl, compare-cell, compare-sat and compare-dynamic
run ngspice, and each takes `--workers N`, the number of ngspice runs at a time, each with one
thread. The default is the number of CPUs that the process may use, so a `taskset` limit is
respected. As runs finish, these commands print a progress line on stderr, for example
`temper compare-sat: 12 of 40 runs done, 8.3 s`.

signoff's sat bench is a command of its own, `python -m temper.block.sat_bench` (run by signoff as
`make -s sat-bench`), because signoff starts it 400 times in a sign-off and the command line of
temper takes about a second to load. It reads the netlist, the header and the folder that signoff
hands it in `SIGNOFF_NETLIST`, `SIGNOFF_HEADER` and `SIGNOFF_DIR`, and the options `--netlist`,
`--header`, `--work` and `--sizing` take their place when you run it yourself. It makes exactly
one ngspice run, so it takes no `--workers`, and it prints its progress line on stderr and its
figures on stdout. [The sat bench](doc/sat-bench.md) describes what it judges.

`temper transient` runs at one corner and takes the following options:

| option | default | meaning |
|---|---|---|
| `--work DIR` | build/transient | folder of the ngspice runs |
| `--corner NAME` | tt | corner of the specification |
| `--vout V` | 1.65 | DC level of both loads, V |
| `--vswon V` | 1.73 | gate of an on switch, V from ground |
| `--edge NS` | 1 | full gate ramp (0 to 100 %), ns |
| `--skews LIST_NS` | -2,-1,0,1,2 | skews of the events, ns, separated by commas |
| `--disturbance-stop NS` | 20000 | end of the disturbance runs after the event, ns |
| `--decaps LIST_PF` | 0.1,1,3,10,30,100 | capacitors from VSWON to VDD that the disturbance runs try, pF |
| `--disturbance-limit NS` | 20 | time by which the output error of a disturbance must fall below 0.01·I_u for a capacitor to be enough, ns |
| `--workers N` | the CPUs the process may use | ngspice runs at a time |

A skew is the D/DB skew defined in [Dynamic model of the current cell](doc/dynamic-model.md),
section Model.

## Make targets

Each target below runs one temper command with the paths of the design. The targets that run
ngspice pass `WORKERS` on as `--workers`, for example `make compare-sat WORKERS=4`, and an empty
`WORKERS` keeps the default.

| target | what it does | time |
|---|---|---|
| `make size` | runs `temper size`, which rewrites design/fbdac4.sizing.json and the plot doc/procedure/area.png | about 10 s |
| `make netlists` | writes build/cells/fbdac4_array.spice, the unit cells fbdac4_unit.spice and fbdac4_unit_cascoded.spice and the switched array fbdac4_switched.spice from the sizing file | under 1 s |
| `make layout` | writes build/layout/fbdac4_array.tcl and runs Magic to build/gds/fbdac4_array.gds | about 1 s |
| `make check-layout` | runs `temper check-layout` on the array's GDS (closed tap rings, unit centroids at the array centre within 0.1 µm, a full ring of dummies) | under 1 s |
| `make characterise` | rewrites data/sg13g2_hv.json and the plots in doc/characterisation/ | about 30 s |
| `make check-characterisation` | runs `temper characterise --check` | about 3 s |
| `make static` | prints the static model of the design and writes build/static/fbdac4.json | under 1 s |
| `make dynamic` | prints the dynamic model of the design | under 1 s |
| `make transient` | runs `temper transient` at tt (the disturbance runs last 20 µs each) | about 13 min |
| `make compare-inl` | runs `temper compare-inl` | about 2 s |
| `make compare-cell` | runs `temper compare-cell` | about 1 s |
| `make compare-edges` | runs `temper compare-edges` | |
| `make compare-sat` | runs `temper compare-sat` | about 40 s |
| `make compare-dynamic` | runs `temper compare-dynamic` | about 80 s |
| `make crossing` | runs the same comparison at all five corners and rewrites data/crossing_calibration.json and doc/dynamic-model/crossing.png | about 190 s |
| `make promote` | copies the built netlists over the committed ones in cells/ | |
| `make vswon` | runs `temper vswon` | about 8 s |
| `make sat-bench` | runs the sat bench on what the `SIGNOFF_` variables name (signoff runs it) | about 2 s |
| `make signoff` | `signoff run signoff/fbdac4.toml` after building the views | about 18 min |
| `make compare-sigma` | runs `temper compare-sigma` on the report of the last `make signoff` in build/signoff/fbdac4 | under 1 s |

The times were measured with `/usr/bin/time make TARGET` on commit d7fc7f1 on 2026-12-23, one
target after another, with 8 workers, which was every CPU of that machine. Other runs shared the
machine during some of them (a load average of up to 16), so the times are approximate and can be
shorter on a quiet machine. `make compare-edges` was not timed on that commit. `make vswon` was
timed on commit 541896d with `WORKERS=6`, and `make sat-bench` is one run of the bench. The time of
`make signoff` is that of the signoff stage of CI on commit 7a5bd3b on 8 cores (1098 s), of which
948 s are the faults: the halved_cs_sat fault reruns the 400 runs of the sat bench one at a time.

Every generator writes under build/. The committed netlists in cells/ must equal the built ones,
which signoff's rebuilt check compares. After a change to the sizing or the generator, you must
run `make promote` and commit cells/.

## Specification and open items

The specification is signoff/fbdac4.limits.toml, a locked copy that is never edited.
signoff/fbdac4.toml includes it and names the cells, benches and simulation settings. Every
figure not met yet, and every part of the study not built yet, stands in signoff/pending, which
CI prints. No release is cut while it holds a row.

## CI

`.ci/run` first installs the Debian packages make, patch, python3 and python3-venv where they
are missing, checks that ngspice, Magic, netgen, KLayout, signoff and `$PDK_ROOT/ihp-sg13g2` are
present, and creates `.venv` afresh. A failure of this set-up stops the run. It then runs these
stages in order, each to its end even when an earlier one has failed:

| stage | command |
|---|---|
| test | `make test` |
| views | `make netlists layout` |
| check-layout | `make check-layout` |
| check-characterisation | `make check-characterisation` |
| compare-inl | `make compare-inl` |
| compare-cell | `make compare-cell` |
| compare-edges | `make compare-edges` |
| compare-sat | `make compare-sat` |
| compare-dynamic | `make compare-dynamic` |
| signoff | `signoff run signoff/fbdac4.toml` |
| compare-sigma | `make compare-sigma`, on the report of the signoff stage |

It prints the time of each stage, the open items of signoff/pending and the total time, and it
fails when any stage fails. On a clean clone with an empty HOME, CI took 1514 s on 8 cores
(commit 7a5bd3b) and 2942 s on 2 cores (`taskset -c 0,1`, commit 120b242), both on 2026-12-23.
The signoff stage is the larger part (1098 s and 1961 s), and within it the faults, because the
halved_cs_sat fault runs the 400 runs of the sat bench one at a time.
