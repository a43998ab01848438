"""VSWON generator"""

import pytest

from temper import sizing, spice
from temper.block import vswon, vswon_check
from temper.sizing import Bias

LIMITS = {"sigma_mv": 3.0, "systematic_mv": 25.0, "current_ua": 0.45}
BIAS = Bias(vswon_v=1.8, vswon_low_v=1.7, vswon_high_v=1.9, vbp_v=2.2)


def nominal(level_v, busy_v=None, current_ua=0.3):
    busy_v = level_v + 0.005 if busy_v is None else busy_v
    return {"level_v": level_v, "current_ua": current_ua, "level_busy_v": busy_v, "level_overload_v": busy_v + 0.01}


def samples(level_v, step_v=0.001):
    return [{"level_v": level_v + step_v * (k % 2 * 2 - 1), "current_ua": 0.3} for k in range(40)]


def corner_figures(level_v, busy_v=None, step_v=0.001, current_ua=0.3):
    return vswon_check.figures(BIAS, nominal(level_v, busy_v, current_ua), samples(level_v, step_v))


def verdict_lines(by_corner):
    return vswon_check.verdicts(list(by_corner), by_corner, LIMITS)


def test_figures_of_a_corner():
    found = corner_figures(1.81, busy_v=1.816)
    assert found["error_mv"] == pytest.approx(10.0)
    assert found["error_busy_mv"] == pytest.approx(16.0)
    assert found["shift_busy_mv"] == pytest.approx(6.0)
    assert found["shift_overload_mv"] == pytest.approx(16.0)
    assert found["mc_mean_v"] == pytest.approx(1.81)
    assert found["mc_sigma_mv"] == pytest.approx(1.0 * (40 / 39) ** 0.5)


@pytest.mark.parametrize("error_v, passed", [(0.0249, True), (0.0251, False), (-0.0249, True), (-0.0251, False)])
def test_level_just_inside_and_past_the_budget(error_v, passed):
    by_corner = {"tt": corner_figures(1.8 + error_v, busy_v=1.8)}
    level = verdict_lines(by_corner)[0]
    assert level[0] is passed
    assert level[1].startswith("PASS" if passed else "FAIL")


def test_busy_loop_level_past_the_budget_fails():
    by_corner = {"tt": corner_figures(1.8, busy_v=1.8252)}
    passed, line = verdict_lines(by_corner)[1]
    assert not passed and line.startswith("FAIL level at the busy loop")


@pytest.mark.parametrize("step_v, passed", [(0.0029, True), (0.00305, False)])
def test_sigma_just_inside_and_past_its_target(step_v, passed):
    passed_found, _ = verdict_lines({"tt": corner_figures(1.8, step_v=step_v)})[2]
    assert passed_found is passed


@pytest.mark.parametrize("current_ua, passed", [(0.449, True), (0.451, False)])
def test_current_just_inside_and_past_its_target(current_ua, passed):
    assert verdict_lines({"tt": corner_figures(1.8, current_ua=current_ua)})[3][0] is passed


@pytest.mark.parametrize("order", [("ss_hot", "tt"), ("tt", "ss_hot")])
def test_worst_corner_in_both_orders(order):
    levels = {"tt": 1.81, "ss_hot": 1.83}
    by_corner = {name: corner_figures(levels[name], busy_v=1.8) for name in order}
    passed, line = verdict_lines(by_corner)[0]
    assert not passed
    assert "not met by 5.00 mV at ss_hot" in line and "met at tt" in line


@pytest.mark.parametrize("order", [("ss_hot", "tt"), ("tt", "ss_hot")])
def test_worst_margin_named_when_all_pass(order):
    levels = {"tt": 1.81, "ss_hot": 1.78}
    by_corner = {name: corner_figures(levels[name], busy_v=1.8) for name in order}
    passed, line = verdict_lines(by_corner)[0]
    assert passed and "5.00 mV to spare at ss_hot" in line


def test_missing_figure_of_a_corner_fails():
    by_corner = {"tt": corner_figures(1.8), "ss_hot": corner_figures(1.8)}
    del by_corner["ss_hot"]["error_mv"]
    passed, line = verdict_lines(by_corner)[0]
    assert not passed and "no value at ss_hot" in line
    all_passed, lines = vswon_check.report_lines(by_corner, LIMITS)
    assert not all_passed


def test_missing_figure_of_a_run_raises():
    figures = nominal(1.8)
    del figures["level_busy_v"]
    with pytest.raises(vswon_check.VswonError, match="level_busy_v is missing"):
        vswon_check.figures(BIAS, figures, samples(1.8))


def test_too_few_samples_raise():
    with pytest.raises(vswon_check.VswonError, match="give no sigma"):
        vswon_check.figures(BIAS, nominal(1.8), samples(1.8)[:1])


def test_garbled_number_in_a_log_raises():
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse("level_v = 1.8x3\ncurrent_ua = 0.3\n", ("level_v", "current_ua"))


def test_transient_op_in_a_log_raises():
    with pytest.raises(spice.SpiceError, match="transient op"):
        spice.parse("Note: transient op started\nlevel_v = 1.8\n", ("level_v",))


def test_spec_targets_missing_table_fails(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text("bits = 4\n")
    with pytest.raises(vswon_check.VswonError, match="no readable"):
        vswon_check.targets(path)


def test_spec_targets_are_read(root):
    assert vswon_check.targets(root / "spec" / "fbdac4.toml") == LIMITS


def test_subcircuit_has_its_ports_and_kit_devices_only(committed):
    text = vswon.render(committed, "design/fbdac4.sizing.json")
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0].split() == [".subckt", vswon.CELL, *vswon.PORTS]
    assert lines[-1] == f".ends {vswon.CELL}"
    for line in lines[1:-1]:
        assert line.startswith("X") and line.split()[5] in (vswon.NMOS, vswon.PMOS) and "m=" not in line


def test_bias_is_a_copy_of_a_unit(committed):
    found = vswon.bias(committed)
    assert len(found) == committed.halves
    for device in found:
        assert (device.gate, device.source, device.w_um, device.l_um) == ("VBP", "VDD", committed.half_w_um,
                                                                           committed.l_um)


@pytest.mark.ngspice
def test_nominal_run_at_tt(tmp_path, root, committed):
    corner = next(item for item in vswon_check.corners.load(root / "signoff" / "fbdac4.limits.toml")
                  if item.name == "tt")
    cell_file = tmp_path / vswon.FILE
    cell_file.write_text(vswon.render(committed, "design/fbdac4.sizing.json"))
    job = spice.Job("tt_nominal", vswon_check.deck(committed, corner, cell_file,
                                                        vswon_check.injections_na(2e6)), vswon_check.nominal_names())
    found = spice.run(job, tmp_path / job.name)
    level = found["level_v"]
    assert abs(level - committed.bias["tt"].vswon_v) < 0.1
    assert level < found["level_busy_v"] < found["level_overload_v"]
    assert 0.2 < found["current_ua"] < 0.45


def test_forced_currents_follow_the_clock():
    # 17.5 fC and 65 fC a clock at 2 MHz are 35 nA and 130 nA
    assert vswon_check.injections_na(2e6) == pytest.approx({"busy": 35.0, "overload": 130.0})
    assert vswon_check.injections_na(1e6) == pytest.approx({"busy": 17.5, "overload": 65.0})


def test_clock_of_the_spec_is_read(root):
    assert vswon_check.clock_hz(root / "spec" / "fbdac4.toml") == 2e6


@pytest.mark.parametrize("text, message", [("bits = 4\n", "no readable clock_hz"), ("clock_hz = 'fast'\n", "not a finite"),
                                           ("clock_hz = 0.0\n", "not positive"), ("clock_hz = -2e6\n", "not positive"),
                                           ("clock_hz = [\n", "no readable clock_hz")])
def test_missing_or_garbled_clock_fails(tmp_path, text, message):
    path = tmp_path / "spec.toml"
    path.write_text(text)
    with pytest.raises(vswon_check.VswonError, match=message):
        vswon_check.clock_hz(path)


def test_missing_spec_fails_for_the_clock(tmp_path):
    with pytest.raises(vswon_check.VswonError, match="file is missing"):
        vswon_check.clock_hz(tmp_path / "none.toml")
