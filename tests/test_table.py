"""Tables of the reports"""

import math

import pytest

from temper import table


@pytest.mark.parametrize("value, text", [(0.280874, "0.2809"), (180, "180.0"), (2077.19, "2077"), (611485, "611500"),
                                         (-15.1, "-15.10"), (9.99996, "10.00"), (0.001, "0.001000"),
                                         (0.000194902, "1.949e-04"), (2.5e9, "2.500e+09"), (0, "0"),
                                         (math.nan, "nan"), (-math.inf, "-inf")])
def test_number(value, text):
    assert table.number(value) == text


def test_number_digits_and_short():
    assert table.number(0.4813, 3) == "0.481"
    assert table.short(0.5) == "0.5"
    assert table.short(50.0) == "50"
    assert table.short(0.57966) == "0.5797"
    assert table.short(2.5e9) == "2.500e+09"


def test_marks_share_a_number_for_one_reason():
    notes = []
    assert table.mark(notes, "no value of (7)") == "n/a [1]"
    assert table.mark(notes, "the calibration holds no such corner") == "n/a [2]"
    assert table.mark(notes, "no value of (7)") == "n/a [1]"
    assert table.note_lines(notes) == ["[1] no value of (7)", "[2] the calibration holds no such corner"]


def test_render_aligns_heads_left_and_figures_right():
    found = table.render("cell", ["tt", "ss_hot"], [("Section", None), ("V (V)", ["1.000", "0.7000"]),
                                                    ("long head of a row (mV)", ["12.0", "n/a [1]"])])
    assert found == [
        "cell                          tt   ss_hot",
        "-----------------------------------------",
        "Section",
        "  V (V)                    1.000   0.7000",
        "  long head of a row (mV)   12.0  n/a [1]",
    ]


def test_render_refuses_a_row_of_the_wrong_width():
    with pytest.raises(ValueError, match="2 cells for 1 columns"):
        table.render("cell", ["tt"], [("V (V)", ["1.0", "2.0"])])


def test_figure_rows_mark_the_missing_figures():
    sections = ("Bias", "Other")
    heads = {"vod_v": ("Bias", "V_OD (mV)", 1e3), "met": ("Bias", "met", None)}

    def heading(name):
        return heads.get(name, ("Other", name, 1))

    by_column = {"tt": ({"extra": 2.0, "vod_v": 0.28, "met": 1.0}, {}),
                 "ss_hot": ({"met": 0.0}, {"vod_v": "no V_OD is left"}),
                 "ff_cold": ({"vod_v": 0.24, "met": 0.5, "extra": 1.0}, {})}
    notes = []
    rows = table.figure_rows(by_column, sections, heading, notes)
    # Sections first, then the order in which the columns give the figures
    assert rows == [("Bias", None), ("V_OD (mV)", ["280.0", "n/a [1]", "240.0"]), ("met", ["yes", "no", "0.5000"]),
                    ("Other", None), ("extra", ["2.000", "n/a [2]", "1.000"])]
    assert notes == ["no V_OD is left", "the model gives no value here"]
