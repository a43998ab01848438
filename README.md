# fbdac4 and temper

fbdac4 is the 4-bit unary current-steering feedback DAC of a second-order continuous-time
delta-sigma modulator, drawn on the 3.3 V devices of IHP SG13G2. Fifteen unit PMOS current
sources of about 200 nA each are steered by switch pairs into the two integrator inputs, so the
differential output current is (2k − 15)·I_u for thermometer code k.

temper is the Python tool for the unit current cell. It is built to size the cell by the
extended procedure of *Mismatch and Dynamic Modeling of Current Sources in Current-Steering CMOS
D/A Converters: An Extended Design Procedure* (Albiol, González, Alarcón), draw it and hand it
over. Today it characterises the kit's hv devices, evaluates the static model of the cell,
writes the unit-source array's netlist and Magic layout from a provisional sizing file, and
checks the drawn array. It does not size the cell yet.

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
| `temper netlist` | writes the schematic netlists of the array, the two unit cells and the switched array (the last three for the tool's own decks, not signed off) from design/fbdac4.sizing.json |
| `temper layout` | writes the array's Magic Tcl from the placement and runs Magic to GDS |
| `temper check-layout GDS` | checks the tap rings, the unit centroids and the dummies of the drawn array |
| `temper characterise` | extracts mismatch and technology constants of the kit's hv devices into data/sg13g2_hv.json (doc/characterisation.md) |
| `temper static [--case FILE] [--json FILE]` | evaluates the static model of the simple and the cascoded cell at every corner of the specification, or one case file (doc/static-model.md) |
| `temper dynamic [--case FILE] [--calibration FILE]` | evaluates the two-pole switching model of the simple cell at every corner, or one case file: P_o, P_X, the optimum gamma_X of a one-unit and a full-scale event, the one gamma_X that serves all 32 events and the settling times, and from the crossing calibration gamma_X at zero skew and the skew of each of those gamma_X (doc/dynamic-model.md) |
| `temper transient [--corner NAME] [--workers N]` | runs the 7→8 and 0→15 events of the switched array at skews of −2 to +2 ns into the integrator load model, with i(∞) from a DC operating point at the new code, and prints settling times, v_xi, v_oi, and the disturbance of the 0→15 event on VBP and on VSWON fed by a replica branch with several decoupling capacitors |
| `temper compare-inl` | holds relation (3) against the INL yield of 20 000 DACs drawn from an ngspice Monte Carlo of the array |
| `temper compare-cell` | holds the output resistance and the optimum switch bias of the model against ngspice runs of the unit cells at tt |
| `temper compare-sat` | holds the saturation yield of (22) against an ngspice Monte Carlo of the switched array at three stress points |
| `temper compare-dynamic [--calibration FILE] [--plot FILE]` | calibrates gamma_X against the D/DB skew at tt and ss_hot, and holds the settling times of (27) at the zero and the optimum setting against transients of the switched array (doc/dynamic-model.md) |

### Case files of `temper static`

Without `--case`, the command reads the design where it lies: the sizing file, the record
data/sg13g2_hv.json, the corners, the output range of the sat row and the sigma_i limit of
signoff/fbdac4.limits.toml, and the targets in spec/fbdac4.toml. A case file gives every input
itself, in TOML (tests/cases/static_simple.toml and static_cascoded.toml are examples):

| key | meaning |
|---|---|
| `kit` | must be `ihp-sg13g2` |
| `cell` | `simple` (CS+SW) or `cascoded` (CS+CAS+SW) |
| `bits`, `inl_lsb`, `yield` | resolution, INL bound in LSB and its yield, strictly between 0 and 1 |
| `sigma_target_rel` | wanted σ_I/I of a unit for the inverse of (1); the INL bound is used where it is tighter |
| `iunit_na` | unit current, nA |
| `vdd_v`, `vout_min_v`, `vout_max_v` | supply and output range, V |
| `[body]` `gamma_sqrt_v`, `two_phi_f_v` | body-effect constants of the switch and cascode threshold |
| `[mismatch]` `a_vt_mv_um`, `a_beta_pct_um`, `sigma_w_nm`, `sigma_l_nm` | pair constants A_VT and A_β, per-device σ of W and L |
| `[cs]`, `[sw]`, `[cas]` `w_um`, `l_um`, `kprime_ua_per_v2`, `vt_v`, `kds_um_per_sqrt_v`, `phi_o_v` | each device's size and its constants of (2) and (7); `[cs]` also `halves`; `[cas]` only for the cascoded cell |
| `[bias]` `vswon_v`, `vbc_v` | switch gate voltage when on and cascode gate voltage (the latter only for the cascoded cell), V from ground |
| `[bias]` `sigma_vswon_mv`, `sigma_vbc_mv` | spread of the VSWON and VBC generators, mV (the latter only for the cascoded cell) |
| `[row]` `units`, `samples`, `margin_mv` | cells, Monte Carlo samples and least margin of the sat row, for the S that its count of bounds needs |

Every figure is printed as `corner.cell.name = value` with its unit in the name. A figure that
the model cannot give at a corner is printed with the reason instead of a value.

### Case files of `temper dynamic`

Without `--case`, the command takes the load from spec/fbdac4.toml, and g_m + g_mb of the switch
and the capacitances of node X and of the outputs from the record data/sg13g2_hv.json, at each
corner of signoff/fbdac4.limits.toml. A case file gives these inputs itself, in TOML, for one
corner (tests/cases/dynamic_simple.toml is an example). A key that is missing, unknown, or not a
positive finite number stops the command with a one-line error.

| key | meaning |
|---|---|
| `corner` | name that the printed lines begin with (letters, digits and underscores) |
| `iunit_na` | unit current, nA |
| `units` | unary cells of the DAC |
| `c_dac_out_ff` | the DAC's own capacitance at each output, fF |
| `c_x_ff` | capacitance of node X, fF |
| `gm_sw_us` | g_m + g_mb of the on switch, µS |
| `[load]` `unity_gain_hz`, `c_int_pf`, `c_par_pf` | the integrator input as in spec/fbdac4.toml: R_vg = 1/(2π·f_u·C_int), C_vg = C_int + C_par |

The skews come from a calibration written by `temper compare-dynamic --calibration FILE`. For the
design the command reads data/crossing_calibration.json when it exists, and a case reads only the
file given with `--calibration`. The skews are read from the charge reading of the rising 7→8
event. A skew is the turn-off edge less the turn-on edge, so a negative skew leaves both switches
off for a moment. Every figure is printed as `corner.name = value` with its unit in the name
(`skew_common_ns` is the skew of the common gamma_X). A corner that the file does not hold is
printed as `corner.skew = not calibrated`, and a gamma_X that the calibrated skews do not reach
is printed with the reason instead of a value. A calibration file that cannot be read stops the
command.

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
| `make netlists` | writes build/cells/fbdac4_array.spice, the unit cells fbdac4_unit.spice and fbdac4_unit_cascoded.spice and the switched array fbdac4_switched.spice from the sizing file |
| `make layout` | writes build/layout/fbdac4_array.tcl and runs Magic to build/gds/fbdac4_array.gds |
| `make check-layout` | runs `temper check-layout` on the array's GDS: closed tap rings, unit centroids at the array centre within 0.1 µm, a full ring of dummies |
| `make characterise` | extracts the kit's mismatch and technology constants into data/sg13g2_hv.json and doc/characterisation/ (about 30 s) |
| `make check-characterisation` | redraws the sized CS half with other seeds and holds it to the committed constants |
| `make static` | prints the static model of the design and writes build/static/fbdac4.json |
| `make dynamic` | prints the dynamic model of the design |
| `make transient` | runs `temper transient` at tt (about 15 min on 4 workers, because the disturbance runs last 20 µs) |
| `make compare-inl` | runs `temper compare-inl` (about 2 s on 8 cores) |
| `make compare-cell` | runs `temper compare-cell` (about 1 s) |
| `make compare-sat` | runs `temper compare-sat` (about 40 s on 8 cores) |
| `make compare-dynamic` | runs `temper compare-dynamic` (about 80 s on 8 cores) |
| `make crossing` | runs the same comparison and rewrites data/crossing_calibration.json and doc/dynamic-model/crossing.png |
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
the netlists and the layout from source, runs `make check-layout`,
`make check-characterisation`, `make compare-inl`, `make compare-cell`, `make compare-sat` and
`make compare-dynamic`, runs `signoff run signoff/fbdac4.toml` whole, prints
signoff/pending and the time of each stage, and fails when any stage fails.
