# ---------------------------------------------------------------------------
# test_histograms.py : error histograms as text and PNG
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from ersa import histograms
from ersa.data import ErsaError
from ersa.histograms import Histogram


def filled(values, title="error", unit="%"):
    histogram = Histogram(title, unit)
    for number, value in enumerate(values):
        histogram.add(value, f"p{number}")
    return histogram


# ---------------------------------------------------------------------------
# Summary figures
# ---------------------------------------------------------------------------

def test_median_and_count():
    histogram = filled([3.0, -1.0, 2.0, 10.0])
    assert histogram.count == 4
    assert histogram.median == pytest.approx(2.5)


@pytest.mark.parametrize("values, worst, place", [
    ([1.0, -4.0, 3.0], -4.0, "p1"),
    ([-4.0, 1.0, 5.0], 5.0, "p2"),
    ([5.0, 1.0, -4.0], 5.0, "p0"),
])
def test_worst_is_largest_magnitude_in_either_order(values, worst, place):
    assert filled(values).worst == (worst, place)


def test_worst_of_equal_magnitudes_is_the_first():
    assert filled([-2.0, 2.0]).worst == (-2.0, "p0")


@pytest.mark.parametrize("value", [math.nan, math.inf, "3", None, True])
def test_garbled_value_fails(value):
    with pytest.raises(ErsaError, match="not a finite number"):
        Histogram("error", "%").add(value, "p0")


def test_empty_histogram_fails():
    with pytest.raises(ErsaError, match="no value"):
        histograms.text(Histogram("error", "%"))
    with pytest.raises(ErsaError, match="no histogram"):
        histograms.section([], None, "errors")


# ---------------------------------------------------------------------------
# Text and PNG
# ---------------------------------------------------------------------------

def test_text_counts_every_value_once():
    values = [0.0, 0.5, 1.0, 1.0, 2.0, 11.9, 12.0]
    lines = histograms.text(filled(values), bins=12)
    counted = [int(line.split()[3]) for line in lines[1:]]
    assert sum(counted) == len(values)
    assert counted[0] == 2 and counted[-1] == 2
    assert "count 7" in lines[0] and "median 1" in lines[0] and "worst 12 % at p6" in lines[0]


def test_single_value_draws_one_filled_bin():
    lines = histograms.text(filled([4.0]), bins=4)
    assert sum(int(line.split()[3]) for line in lines[1:]) == 1


def test_png_is_written(tmp_path):
    lines = histograms.section([filled([1.0, 2.0, 3.0]), filled([-1.0, 0.5], "other")], tmp_path, "errors")
    for number in (1, 2):
        path = tmp_path / f"errors_{number}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert f"    drawn in errors_{number}.png" in lines


# ---------------------------------------------------------------------------
# Folders and reports
# ---------------------------------------------------------------------------

def test_pngs_go_beside_the_report_or_under_build():
    assert histograms.folder_of(None) == Path("build") / "histograms"
    assert histograms.folder_of("reports/errors.txt") == Path("reports") / "histograms"


def test_a_histogram_that_cannot_be_built_names_its_reason(tmp_path):
    def garbled():
        return [filled([1.0, math.inf])]
    assert histograms.shown(garbled, tmp_path, "errors") == ["  no histogram: error: value inf at p1 is not a "
                                                             "finite number"]
    assert histograms.shown(lambda: [Histogram("error", "%")], tmp_path, "errors") == [
        "  no histogram: error: no value to draw"]
    assert not list(tmp_path.iterdir())
    assert histograms.shown(lambda: [filled([1.0])], None, "errors") == histograms.text(filled([1.0]))
