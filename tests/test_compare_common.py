"""Verdict lines of the comparisons"""

import pytest

from temper.compare import common


@pytest.mark.parametrize("passed, line", [(True, "PASS inl yield"), (False, "FAIL inl yield")])
def test_verdict(passed, line):
    assert common.verdict("inl yield", passed) == line


@pytest.mark.parametrize("passed, misses, line", [
    (True, {}, "PASS bias_c"),
    (False, {}, "FAIL bias_c"),
    (False, {"bias_c": "known"}, "MISS bias_c: known"),
    (True, {"bias_c": "known"}, "PASS bias_c (listed as a miss, now passing: take it off the list)"),
    (False, {"rout_a": "known"}, "FAIL bias_c"),
], ids=["pass", "fail", "listed", "listed-now-passing", "other-listed"])
def test_point(passed, misses, line):
    assert common.point("bias_c", passed, misses) == line


def test_error_line_is_neither_pass_nor_fail():
    line = common.error_line("sat yield", common.CompareError("no samples to read"))
    assert line == "ERROR sat yield: no samples to read"
