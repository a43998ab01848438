"""PSP saturation table tests"""

import copy
import json
import math

import numpy as np
import pytest

from temper import corners, kit, spice
from temper.characterise import record, saturation
from temper.characterise.saturation import SaturationError
from temper.static import saturation as lookup
from temper.static.device import ModelError

CURRENT_NA = 200.0
KPRIME_UA = 25.0
VT_V = 0.64
SQUARE_LAW = {"tt": {"kprime_ua_per_v2": KPRIME_UA, "vt_v": VT_V}}


@pytest.fixture
def table(root):
    return {corner.name: corner for corner in corners.load(root / "signoff" / "fbdac4.limits.toml")}


# Look-up on a table made here: two lengths of three ratios, one switch of three source levels

def cs_row(w_um, l_um, vgs_v, vdss_v, gm_us):
    return {"w_um": w_um, "l_um": l_um, "vgs_v": vgs_v, "vdss_v": vdss_v, "vth_v": 0.6 + 0.001 * l_um,
            "gm_us": gm_us, "gds_us": 0.001, "vod_square_v": 0.3}


def sw_row(vsb_v, vgs_v, vdss_v):
    return {"vsb_v": vsb_v, "vgs_v": vgs_v, "vdss_v": vdss_v, "vth_v": vgs_v - 0.05, "gm_us": 3.0, "gmb_us": 1.5}


def small_table():
    """Saturation entry of one corner; |VGS| falls and gm rises with W/L, and both change with L."""
    return {"conditions": {"current_na": CURRENT_NA}, "corners": {"tt": {
        "cs": [
            {"l_um": 10.0, "points": [cs_row(1.0, 10.0, 1.2, 0.40, 1.0), cs_row(2.0, 10.0, 1.0, 0.30, 1.5),
                                      cs_row(4.0, 10.0, 0.9, 0.20, 2.5)]},
            {"l_um": 20.0, "points": [cs_row(2.0, 20.0, 1.3, 0.44, 0.8), cs_row(4.0, 20.0, 1.1, 0.34, 1.3),
                                      cs_row(8.0, 20.0, 0.95, 0.22, 2.1)]},
        ],
        "sw": [
            {"w_um": 1.0, "l_um": 1.0, "points": [sw_row(0.0, 0.70, 0.100), sw_row(0.5, 0.90, 0.110),
                                                  sw_row(1.0, 1.05, 0.115)]},
            {"w_um": 2.0, "l_um": 1.0, "points": [sw_row(0.0, 0.65, 0.090), sw_row(0.5, 0.85, 0.100),
                                                  sw_row(1.0, 1.00, 0.105)]},
        ],
    }}}


def test_cs_point_is_exact_at_every_grid_point():
    data = small_table()
    found = lookup.load(data, "tt")
    for block in data["corners"]["tt"]["cs"]:
        for row in block["points"]:
            point = lookup.cs_point(found, row["w_um"], row["l_um"])
            assert point["vgs_v"] == row["vgs_v"] and point["vdss_v"] == row["vdss_v"]
            assert point["vth_v"] == row["vth_v"]
            assert point["gm_s"] == pytest.approx(row["gm_us"] * 1e-6, rel=1e-12)
            assert point["gds_s"] == pytest.approx(row["gds_us"] * 1e-6, rel=1e-12)


def test_cs_point_is_linear_in_log_ratio_along_a_length():
    found = lookup.load(small_table(), "tt")

    # Halfway in log(W/L) between 0.1 and 0.2 at L 10 um; |VGS| falls and gm rises
    point = lookup.cs_point(found, 10.0 * math.sqrt(0.1 * 0.2), 10.0)
    assert point["vgs_v"] == pytest.approx((1.2 + 1.0) / 2, abs=1e-12)
    assert point["gm_s"] == pytest.approx((1.0 + 1.5) / 2 * 1e-6, rel=1e-12)

    # A quarter of the way in log(W/L) from 0.2 to 0.4 at L 20 um
    point = lookup.cs_point(found, 20.0 * 0.2 * 2 ** 0.25, 20.0)
    assert point["vdss_v"] == pytest.approx(0.34 + 0.25 * (0.22 - 0.34), abs=1e-12)


def test_cs_point_is_linear_in_length_between_the_nearest_lengths():
    found = lookup.load(small_table(), "tt")

    # W/L 0.2 at L 15 um is halfway between the 10 um and the 20 um entries
    point = lookup.cs_point(found, 3.0, 15.0)
    assert point["vgs_v"] == pytest.approx((1.0 + 1.1) / 2, abs=1e-12)
    assert point["vdss_v"] == pytest.approx((0.30 + 0.34) / 2, abs=1e-12)

    # W/L 0.2 at L 12.5 um: three quarters of the 10 um entry
    point = lookup.cs_point(found, 2.5, 12.5)
    assert point["gm_s"] == pytest.approx((0.75 * 1.5 + 0.25 * 1.3) * 1e-6, rel=1e-12)


@pytest.mark.parametrize("w_um, l_um, message", [
    (1.0 * (1 - 1e-6), 10.0, r"L 10 um: W/L 0.0999999 lies outside the table's 0.1 to 0.4"),
    (8.0 * (1 + 1e-6), 20.0, r"L 20 um: W/L 0.4 lies outside the table's 0.1 to 0.4"),
    (0.1 * 10.0 * (1 - 1e-6), 10.0 * (1 - 1e-6), r"L 9.99999 um lies outside the table's 10 to 20 um"),
    (0.1 * 20.0 * (1 + 1e-6), 20.0 * (1 + 1e-6), r"L 20 um lies outside the table's 10 to 20 um"),
])
def test_cs_point_just_outside_each_edge_raises(w_um, l_um, message):
    with pytest.raises(ModelError, match=message):
        lookup.cs_point(lookup.load(small_table(), "tt"), w_um, l_um)


@pytest.mark.parametrize("w_um, l_um", [(0.0, 10.0), (1.0, -10.0), (math.nan, 10.0), ("2", 10.0)])
def test_cs_point_of_a_garbled_size_raises(w_um, l_um):
    with pytest.raises(ModelError, match="is not a positive number"):
        lookup.cs_point(lookup.load(small_table(), "tt"), w_um, l_um)


def test_sw_point_is_exact_at_grid_points_and_linear_between():
    data = small_table()
    found = lookup.load(data, "tt")
    assert lookup.sw_sizes(found) == [(1.0, 1.0), (2.0, 1.0)]
    for row in data["corners"]["tt"]["sw"][0]["points"]:
        point = lookup.sw_point(found, 1.0, 1.0, row["vsb_v"])
        assert point["vgs_v"] == row["vgs_v"] and point["vdss_v"] == row["vdss_v"]
        assert point["gmb_s"] == pytest.approx(row["gmb_us"] * 1e-6, rel=1e-12)

    # |VGS| rises along V_SB with unequal steps on both sides of 0.5 V
    assert lookup.sw_point(found, 1.0, 1.0, 0.25)["vgs_v"] == pytest.approx(0.80, abs=1e-12)
    assert lookup.sw_point(found, 1.0, 1.0, 0.8)["vgs_v"] == pytest.approx(0.90 + 0.6 * 0.15, abs=1e-12)
    assert lookup.sw_point(found, 2.0, 1.0, 0.75)["vdss_v"] == pytest.approx(0.1025, abs=1e-12)


@pytest.mark.parametrize("vsb_v, message", [
    (-1e-6, r"V_SB -1e-06 V lies outside the table's 0 to 1 V"),
    (1.0 + 1e-6, r"V_SB 1 V lies outside the table's 0 to 1 V"),
    (math.inf, r"V_SB = inf V is not a finite number"),
])
def test_sw_point_outside_its_sweep_raises(vsb_v, message):
    with pytest.raises(ModelError, match=message):
        lookup.sw_point(lookup.load(small_table(), "tt"), 1.0, 1.0, vsb_v)


@pytest.mark.parametrize("w_um, l_um", [(1.5, 1.0), (1.0, 2.0), (1.0 * (1 + 1e-6), 1.0)])
def test_sw_point_of_a_size_off_the_grid_raises(w_um, l_um):
    with pytest.raises(ModelError, match=r"is not one of its sizes \(W x L um: 1x1, 2x1\)"):
        lookup.sw_point(lookup.load(small_table(), "tt"), w_um, l_um, 0.5)


def test_missing_corner_raises():
    with pytest.raises(ModelError, match=r"corner 'ss_hot' is missing \(the table holds tt\)"):
        lookup.load(small_table(), "ss_hot")
    with pytest.raises(ModelError, match="key 'corners' is missing"):
        lookup.load({"conditions": {}}, "tt")


@pytest.mark.parametrize("value", ["0.3", None, math.nan, math.inf, True])
def test_garbled_number_raises_with_its_key(value):
    data = small_table()
    data["corners"]["tt"]["cs"][1]["points"][2]["vdss_v"] = value
    with pytest.raises(ModelError, match=r"saturation\.corners\.tt\.cs\[1\]\.points\[2\]\.vdss_v = .* is not a finite"):
        lookup.load(data, "tt")


def test_missing_and_non_positive_values_raise_with_their_keys():
    data = small_table()
    del data["corners"]["tt"]["sw"][1]["points"][0]["gmb_us"]
    with pytest.raises(ModelError, match=r"saturation\.corners\.tt\.sw\[1\]\.points\[0\]: key 'gmb_us' is missing"):
        lookup.load(data, "tt")
    data = small_table()
    data["corners"]["tt"]["sw"][0]["points"][1]["vdss_v"] = 0.0
    with pytest.raises(ModelError, match=r"sw\[0\]\.points\[1\]\.vdss_v = 0.0 is not positive"):
        lookup.load(data, "tt")
    data = small_table()
    data["corners"]["tt"]["cs"] = []
    with pytest.raises(ModelError, match="key 'cs' is missing or not a list"):
        lookup.load(data, "tt")


def test_grid_that_does_not_rise_raises():
    data = small_table()
    data["corners"]["tt"]["cs"].reverse()
    with pytest.raises(ModelError, match=r"saturation\.corners\.tt\.cs: l_um does not rise"):
        lookup.load(data, "tt")

    data = small_table()
    points = data["corners"]["tt"]["cs"][0]["points"]
    points[1], points[2] = points[2], points[1]
    with pytest.raises(ModelError, match=r"saturation\.corners\.tt\.cs\[0\]: W/L does not rise"):
        lookup.load(data, "tt")

    data = small_table()
    data["corners"]["tt"]["sw"][1]["points"][2]["vsb_v"] = 0.5
    with pytest.raises(ModelError, match=r"saturation\.corners\.tt\.sw\[1\]: vsb_v does not rise"):
        lookup.load(data, "tt")


def test_row_of_another_length_and_a_size_twice_raise():
    data = small_table()
    data["corners"]["tt"]["cs"][0]["points"][1]["l_um"] = 20.0
    with pytest.raises(ModelError, match=r"cs\[0\]\.points\[1\]\.l_um = 20 is not the block's 10 um"):
        lookup.load(data, "tt")
    data = small_table()
    data["corners"]["tt"]["sw"][1]["w_um"] = 1.0
    with pytest.raises(ModelError, match="W 1 um L 1 um is listed twice"):
        lookup.load(data, "tt")


def test_committed_record_loads_at_every_corner(root, table):
    data = record.load(root / record.RECORD)
    entry = data["saturation"]
    assert entry["conditions"]["current_na"] == saturation.unit_current_na(root / saturation.SPEC)
    for name in table:
        found = lookup.load(entry, name)
        assert sorted(lookup.sw_sizes(found)) == sorted((w, l) for w in saturation.SW_WIDTHS_UM
                                                        for l in saturation.SW_LENGTHS_UM)
        row = entry["corners"][name]["cs"][2]["points"][5]
        assert lookup.cs_point(found, row["w_um"], row["l_um"])["vdss_v"] == row["vdss_v"]


# Unit current of the specification

def test_unit_current_of_the_specification(root, tmp_path):
    assert saturation.unit_current_na(root / saturation.SPEC) == 200.0
    for text, message in [("bits = 4\n", "key 'iunit_na' is missing"), ('iunit_na = "200"\n', "not a finite number"),
                          ("iunit_na = 0.0\n", "must be positive"), ("iunit_na = -200.0\n", "must be positive"),
                          ("iunit_na = \n", "not valid TOML")]:
        path = tmp_path / "spec.toml"
        path.write_text(text)
        with pytest.raises(SaturationError, match=message):
            saturation.unit_current_na(path)
    with pytest.raises(SaturationError, match="file is missing"):
        saturation.unit_current_na(tmp_path / "absent.toml")


# Grids and decks

def cs_count():
    return len(saturation.CS_LENGTHS_UM) * saturation.CS_RATIO_POINTS


def sw_count():
    return len(saturation.SW_WIDTHS_UM) * len(saturation.SW_LENGTHS_UM)


def test_grids():
    ratios = saturation.cs_ratios()
    assert len(ratios) == saturation.CS_RATIO_POINTS and ratios[0] == 0.03 and ratios[-1] == 3.0
    steps = np.diff(np.log(ratios))
    assert np.allclose(steps, steps[0], rtol=1e-4)
    assert saturation.vsb_grid() == tuple(round(0.1 * k, 9) for k in range(17))
    probes = saturation.cs_probes()
    assert len(probes) == cs_count() and min(probe["w_um"] for probe in probes) == pytest.approx(0.3)
    assert len(saturation.sw_probes()) == sw_count()


def test_width_below_the_kit_least_raises():
    with pytest.raises(SaturationError, match=r"CS W 0.1 um at L 1 um is below the kit's least width 0.15 um"):
        saturation.cs_probes(lengths_um=(1.0,), ratios=(0.1, 0.2))


def test_wrong_kit_name_raises():
    with pytest.raises(kit.KitError, match="nokit"):
        saturation.cs_probes(kit_name="nokit")


def test_deck_holds_every_device_and_names_every_figure(table):
    cs, sw = saturation.cs_probes(), saturation.sw_probes()
    job = saturation.deck(table["ss_hot"], CURRENT_NA, cs, sw, 15.0, 0.55)
    assert job.name == "saturation_ss_hot"
    assert job.deck.count("sg13_hv_pmos w=") == cs_count() + sw_count()
    assert ".options klu" in job.deck and "dc vsource 3 1.4 -0.1" in job.deck
    assert len(job.expected) == (cs_count() * len(saturation.CS_QUANTITIES) + 1
                                 + saturation.SW_VSB_POINTS * (1 + sw_count() * len(saturation.SW_QUANTITIES)))
    with pytest.raises(SaturationError, match="needs current sources and switches"):
        saturation.deck(table["tt"], CURRENT_NA, cs, [], KPRIME_UA, VT_V)


# Reduction of made-up figures

CS_PROBES = [{"name": "l20_r0", "w_um": 2.0, "l_um": 20.0}, {"name": "l20_r1", "w_um": 4.0, "l_um": 20.0}]
SW_PROBES = [{"name": "w1_l1", "w_um": 1.0, "l_um": 1.0}]


def figures(**changes):
    """Figures of a tt deck of CS_PROBES and SW_PROBES, each device at the current and its bias."""
    found = {}
    for probe in CS_PROBES:
        found.update({f"cs_{probe['name']}_{key}": value for key, value in
                      {"ids": CURRENT_NA * 1e-9, "vds": 0.5, "vsb": -1e-13, "vgs": 0.9, "vdss": 0.2, "vth": 0.65,
                       "gm": 1.5e-6, "gds": 1e-9}.items()})
    found["sw_points"] = saturation.SW_VSB_POINTS
    for k, vsb_v in enumerate(saturation.vsb_grid()):
        found[f"sw_vsb_{k}"] = vsb_v
        for probe in SW_PROBES:
            found.update({f"sw_{probe['name']}_{key}_{k}": value for key, value in
                          {"ids": CURRENT_NA * 1e-9, "vds": 0.8, "vsb": vsb_v, "vgs": 0.7 + 0.4 * vsb_v,
                           "vdss": 0.11, "vth": 0.65 + 0.4 * vsb_v, "gm": 3e-6, "gmb": 1.4e-6}.items()})
    found.update(changes)
    return found


def reduce(found):
    return saturation.reduce([corners.Corner("tt", "tt", 3.3, 27.0)], {"saturation_tt": found}, SQUARE_LAW,
                             CURRENT_NA, CS_PROBES, SW_PROBES)["tt"]


def test_reduce_made_up_figures():
    entry = reduce(figures())
    assert (entry["vdd_v"], entry["temp_c"]) == (3.3, 27.0)
    (block,) = entry["cs"]
    assert block["l_um"] == 20.0 and [row["w_um"] for row in block["points"]] == [2.0, 4.0]
    row = block["points"][0]
    assert (row["vgs_v"], row["vdss_v"], row["vth_v"]) == (0.9, 0.2, 0.65)
    assert row["gm_us"] == pytest.approx(1.5) and row["gds_us"] == pytest.approx(1e-3)

    # sqrt(2 * 200 nA * 20 um / (25 uA/V^2 * 2 um)) = sqrt(0.16)
    assert row["vod_square_v"] == pytest.approx(0.4, rel=1e-12)
    (switch,) = entry["sw"]
    assert (switch["w_um"], switch["l_um"]) == (1.0, 1.0) and len(switch["points"]) == 17
    assert switch["points"][5]["vsb_v"] == 0.5 and switch["points"][5]["vgs_v"] == pytest.approx(0.9)
    assert switch["points"][5]["gmb_us"] == pytest.approx(1.4)


@pytest.mark.parametrize("factor", [1 + 0.999e-3, 1 - 0.999e-3])
def test_current_just_inside_the_tolerance_passes(factor):
    reduce(figures(cs_l20_r1_ids=CURRENT_NA * 1e-9 * factor, sw_w1_l1_ids_16=CURRENT_NA * 1e-9 * factor))


@pytest.mark.parametrize("factor", [1 + 1.001e-3, 1 - 1.001e-3])
def test_cs_current_off_by_more_than_the_tolerance_raises(factor):
    with pytest.raises(SaturationError, match=r"tt: cs W 4 um L 20 um at \|VDS\| 0.5 V: drain current .* off 2e-07 A"):
        reduce(figures(cs_l20_r1_ids=CURRENT_NA * 1e-9 * factor))


def test_sw_current_off_by_more_than_the_tolerance_raises():
    with pytest.raises(SaturationError, match=r"tt: sw W 1 um L 1 um at V_SB 0.5 V, \|VDS\| 0.8 V: drain current"):
        reduce(figures(sw_w1_l1_ids_5=CURRENT_NA * 1e-9 * 1.0011))


@pytest.mark.parametrize("name, value", [("cs_l20_r0_gm", math.nan), ("sw_w1_l1_vdss_3", math.inf),
                                         ("cs_l20_r1_vgs", "0.9")])
def test_non_finite_value_raises(name, value):
    with pytest.raises(SaturationError, match=rf"figure {name} = .* is not a finite number"):
        reduce(figures(**{name: value}))


@pytest.mark.parametrize("value", [0.0, -0.1])
def test_vdss_not_positive_raises(value):
    with pytest.raises(SaturationError, match=r"tt: cs W 2 um L 20 um at \|VDS\| 0.5 V: vdss = .* is not positive"):
        reduce(figures(cs_l20_r0_vdss=value))


def test_bias_off_its_target_raises():
    with pytest.raises(SaturationError, match=r"cs W 2 um L 20 um at \|VDS\| 0.5 V: \|VDS\| is 0.5011 V, not 0.5 V"):
        reduce(figures(cs_l20_r0_vds=0.5011))
    with pytest.raises(SaturationError, match=r"at V_SB 1.2 V, \|VDS\| 0.8 V: \|V_SB\| is 1.2011 V, not 1.2 V"):
        reduce(figures(sw_w1_l1_vsb_12=1.2011))
    with pytest.raises(SaturationError, match=r"source level 7 lies 0.7011 V below VDD, not 0.7 V"):
        reduce(figures(sw_vsb_7=0.7011))
    with pytest.raises(SaturationError, match="the source sweep ran 16 points, not 17"):
        reduce(figures(sw_points=16))


def test_missing_figure_and_constants_raise():
    found = figures()
    del found["sw_w1_l1_gmb_9"]
    with pytest.raises(SaturationError, match="figure sw_w1_l1_gmb_9 is missing"):
        reduce(found)
    tt = corners.Corner("tt", "tt", 3.3, 27.0)
    with pytest.raises(SaturationError, match="no figures of saturation_tt"):
        saturation.reduce([tt], {}, SQUARE_LAW, CURRENT_NA, CS_PROBES, SW_PROBES)
    with pytest.raises(SaturationError, match="no kprime_ua_per_v2 of sg13_hv_pmos at tt"):
        saturation.reduce([tt], {"saturation_tt": figures()}, {"tt": {"vt_v": VT_V}}, CURRENT_NA, CS_PROBES,
                          SW_PROBES)
    constants = copy.deepcopy(SQUARE_LAW)
    constants["tt"]["kprime_ua_per_v2"] = -1.0
    with pytest.raises(SaturationError, match="kprime_ua_per_v2 of sg13_hv_pmos at tt is -1, not positive"):
        saturation.reduce([tt], {"saturation_tt": figures()}, constants, CURRENT_NA, CS_PROBES, SW_PROBES)


def test_reduced_tables_load_for_the_look_up():
    entry = {"conditions": saturation.conditions(CURRENT_NA), "corners": {"tt": reduce(figures())}}
    found = lookup.load(json.loads(json.dumps(entry)), "tt")
    assert lookup.cs_point(found, 2.0, 20.0)["vgs_v"] == 0.9
    assert lookup.sw_point(found, 1.0, 1.0, 1.6)["vgs_v"] == pytest.approx(0.7 + 0.4 * 1.6)


# ngspice: one length and one switch at tt, against a single device swept on its own

def single_device_deck(corner, probe, source_v, drain_v, vgs_v):
    """Gate sweep of one device 5 mV either side of vgs_v, bulk on VDD."""
    return "\n".join([
        f"* single {saturation.PMOS} W {probe['w_um']} um L {probe['l_um']} um at {corner.name}",
        spice.models(corner.process, False),
        f".temp {corner.temp}",
        ".options reltol=1e-6",
        f"vbulk b 0 {corner.vdd}",
        f"vsource s 0 {source_v}",
        f"vdrain d 0 {drain_v}",
        f"vgate g 0 {source_v - vgs_v}",
        f"x1 d g s b {saturation.PMOS} w={probe['w_um']}u l={probe['l_um']}u ng=1",
        ".control",
        f"save all @n.x1.n{saturation.PMOS}[ids] @n.x1.n{saturation.PMOS}[vdss]",
        f"dc vgate {source_v - vgs_v + 0.005:.9g} {source_v - vgs_v - 0.005:.9g} -0.0005",
        "let vgs = abs(v(g) - v(s))",
        f"let ids = abs(@n.x1.n{saturation.PMOS}[ids])",
        f"let vdss = @n.x1.n{saturation.PMOS}[vdss]",
        "let k = 0",
        "while k < 21",
        "  let p = vgs[k]",
        '  echo "vgs_$&k = $&p"',
        "  let p = ids[k]",
        '  echo "ids_$&k = $&p"',
        "  let p = vdss[k]",
        '  echo "vdss_$&k = $&p"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
        "",
    ])


def at_current(found):
    """|VGS| and vdss (V) where the single device's sweep carries the unit current."""
    vgs, ids, vdss = (np.array([found[f"{name}_{k}"] for k in range(21)]) for name in ("vgs", "ids", "vdss"))
    assert ids[0] < CURRENT_NA * 1e-9 < ids[-1], "the unit current lies outside the single device's sweep"
    vgs_v = float(np.interp(CURRENT_NA * 1e-9, ids, vgs))
    return vgs_v, float(np.interp(vgs_v, vgs, vdss))


@pytest.mark.ngspice
def test_tt_table_against_single_devices(table, tmp_path):
    tt = table["tt"]
    cs = saturation.cs_probes(lengths_um=(20.0,))
    sw = saturation.sw_probes([(1.0, 1.0)])
    job = saturation.deck(tt, CURRENT_NA, cs, sw, KPRIME_UA, VT_V)
    (found,) = spice.run_all([job], tmp_path, 1)
    entry = saturation.reduce([tt], {job.name: found}, SQUARE_LAW, CURRENT_NA, cs, sw)["tt"]
    print(f"table at tt: {len(cs)} current sources at L 20 um, switch 1 x 1 um over {saturation.SW_VSB_POINTS} levels")

    # Hold the CS at the ninth ratio of the log grid and the switch at V_SB 0.5 V against their own sweeps
    low, high = saturation.CS_RATIO_RANGE
    row = entry["cs"][0]["points"][8]
    assert row["w_um"] / row["l_um"] == pytest.approx(low * (high / low) ** (8 / (saturation.CS_RATIO_POINTS - 1)),
                                                      abs=1e-4)
    point = entry["sw"][0]["points"][5]
    assert point["vsb_v"] == 0.5
    jobs = [spice.Job("single_cs", single_device_deck(tt, row, tt.vdd, tt.vdd - 0.5, row["vgs_v"]),
                      tuple(f"{name}_{k}" for name in ("vgs", "ids", "vdss") for k in range(21))),
            spice.Job("single_sw", single_device_deck(tt, sw[0], tt.vdd - 0.5, tt.vdd - 1.3, point["vgs_v"]),
                      tuple(f"{name}_{k}" for name in ("vgs", "ids", "vdss") for k in range(21)))]
    single_cs, single_sw = spice.run_all(jobs, tmp_path, 2)
    for name, wanted, found in (("CS", row, at_current(single_cs)), ("switch", point, at_current(single_sw))):
        print(f"{name}: table |VGS| {wanted['vgs_v']:.6f} V vdss {wanted['vdss_v']:.6f} V, "
              f"single device {found[0]:.6f} V and {found[1]:.6f} V")
        assert abs(found[0] - wanted["vgs_v"]) < 1e-3
        assert abs(found[1] - wanted["vdss_v"]) < 1e-3
