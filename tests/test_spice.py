"""ngspice runner tests"""

import os
import re
from pathlib import Path

import pytest

from temper import kit, spice

LIBRARY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
BANNER = """
Note: No compatibility mode selected!

Circuit: divider

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
"""


def deck(*control, title="divider", top=1.0):
    """Resistor divider deck whose .control block runs op, then the given lines."""
    lines = [title, f"V1 top 0 {top}", "R1 top mid 1k", "R2 mid 0 3k", ".control", "op", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def printing(name, top):
    """Job printing the divider's midpoint as `name`."""
    return spice.Job(name, deck(f'echo "{name} = $&v(mid)"', title=name, top=top), (name,))


# parse

def test_parse_reads_figures_as_floats():
    assert spice.parse("v_mid = 0.75\ni_dd = -1.5e-06\n") == {"v_mid": 0.75, "i_dd": -1.5e-06}


def test_parse_ignores_banner_lines():
    text = BANNER + "v_mid = 0.75\nNote: Simulation executed from .control section\n"
    assert spice.parse(text, ("v_mid",)) == {"v_mid": 0.75}


def test_parse_ignores_temperature_banner_with_equals():
    assert spice.parse("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n") == {}


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1", "Fatal error", "Timestep too small",
                                  "simulation(s) aborted", "Error on line 12"])
def test_parse_error_line_raises(line):
    with pytest.raises(spice.SpiceError, match="log line 2") as caught:
        spice.parse(f"v_mid = 0.75\n{line}\n")
    assert line in str(caught.value)


@pytest.mark.parametrize("value", ["abc", "1.0.0"])
def test_parse_garbled_value_raises(value):
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.parse(f"x = {value}\n")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_parse_non_finite_value_raises(value):
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.parse(f"x = {value}\n")


def test_parse_name_printed_twice_raises():
    with pytest.raises(spice.SpiceError, match="x printed twice"):
        spice.parse("x = 1\nx = 2\n")


def test_parse_missing_expected_name_raises():
    with pytest.raises(spice.SpiceError, match="missing from the log: i_dd"):
        spice.parse("v_mid = 0.75\n", ("v_mid", "i_dd"))


# models

@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
@pytest.mark.parametrize("mismatch", [False, True])
def test_models_names_kit_library(process, mismatch):
    section = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    assert spice.models(process, mismatch) == f".lib {LIBRARY} {section}"


def test_models_unknown_process_raises():
    with pytest.raises(spice.SpiceError, match="'xx'"):
        spice.models("xx", False)


def test_models_other_kit_raises():
    with pytest.raises(kit.KitError, match="nokit"):
        spice.models("tt", False, kit_name="nokit")


# run

def test_run_returns_figure(tmp_path):
    assert spice.run(printing("v_mid", 1.0), tmp_path) == {"v_mid": 0.75}


def test_run_writes_files(tmp_path):
    job = printing("v_mid", 1.0)
    spice.run(job, tmp_path)

    assert "v_mid = 0.75" in (tmp_path / "run.log").read_text()
    assert (tmp_path / "deck.sp").read_text() == job.deck
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text().splitlines()


def test_run_unknown_subcircuit_raises(tmp_path):
    job = spice.Job("broken", deck(title="broken").replace("R2 mid 0 3k", "X1 mid 0 nosuch"))
    with pytest.raises(spice.SpiceError, match="broken"):
        spice.run(job, tmp_path)
    assert "unknown subckt" in (tmp_path / "run.log").read_text()


def test_run_silent_deck_with_expected_name_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing from the log: v_mid"):
        spice.run(spice.Job("silent", deck(), ("v_mid",)), tmp_path)


def test_run_nan_figure_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.run(spice.Job("nan", deck('echo "x = nan"')), tmp_path)


def test_run_past_limit_raises(tmp_path):
    job = spice.Job("long", deck("tran 1p 10m").replace("V1 top 0 1.0", "V1 top 0 sin(0 1 1meg)"))
    with pytest.raises(spice.SpiceError, match="ran past"):
        spice.run(job, tmp_path, limit_s=0.2)


def test_run_without_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(printing("v_mid", 1.0), tmp_path / "run")


# run_all

@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")], ids=["low_first", "high_first"])
def test_run_all_keeps_job_order(tmp_path, order):
    tops = {"low": 1.0, "high": 2.0}
    jobs = [printing(name, tops[name]) for name in order]
    assert spice.run_all(jobs, tmp_path) == [{name: 0.75 * tops[name]} for name in order]


def test_run_all_same_name_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="share a name"):
        spice.run_all([printing("v_mid", 1.0), printing("v_mid", 2.0)], tmp_path)


def test_run_all_one_folder_per_job(tmp_path):
    jobs = [printing("low", 1.0), printing("high", 2.0)]
    spice.run_all(jobs, tmp_path)

    for job in jobs:
        assert (tmp_path / job.name / "deck.sp").read_text() == job.deck
        assert f"{job.name} = " in (tmp_path / job.name / "run.log").read_text()


def test_run_all_reports_each_finished_run(tmp_path):
    seen = []
    jobs = [printing("low", 1.0), printing("high", 2.0), printing("top", 3.0)]
    spice.run_all(jobs, tmp_path, workers=2, progress=lambda done, total: seen.append((done, total)))
    assert seen == [(1, 3), (2, 3), (3, 3)]


def test_run_all_prints_progress_lines_to_stderr(tmp_path, capsys):
    spice.run_all([printing("low", 1.0), printing("high", 2.0)], tmp_path, workers=1, progress="check")
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 2
    for done, line in enumerate(lines, 1):
        assert re.fullmatch(rf"temper check: {done} of 2 runs done, \d+\.\d s", line), line


def test_run_all_counts_a_failed_run_and_raises_it(tmp_path):
    seen = []
    jobs = [spice.Job("broken", deck(title="broken").replace("R2 mid 0 3k", "X1 mid 0 nosuch")), printing("low", 1.0)]
    with pytest.raises(spice.SpiceError, match="broken"):
        spice.run_all(jobs, tmp_path, progress=lambda done, total: seen.append(done))
    assert seen == [1, 2]


@pytest.mark.parametrize("workers", [0, -1, True, 2.0])
def test_run_all_bad_worker_count_raises(tmp_path, workers):
    with pytest.raises(spice.SpiceError, match="worker count"):
        spice.run_all([printing("low", 1.0)], tmp_path, workers=workers)
    assert not (tmp_path / "low").exists()


def test_available_workers_follow_the_affinity():
    assert spice.available_workers() == len(os.sched_getaffinity(0)) >= 1


def test_parse_value_with_unit_raises():
    with pytest.raises(spice.SpiceError, match="more than a number"):
        spice.parse("x = 1.0 V\n")


def test_transient_operating_point_fallback_is_an_error():
    # ngspice-45 falls back to the end of a transient when .op fails, with no error line and exit 0
    with pytest.raises(spice.SpiceError, match="Transient op started"):
        spice.parse("Note: Transient op started\nx = 1\n")
