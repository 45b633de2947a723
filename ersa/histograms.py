# ---------------------------------------------------------------------------
# histograms.py : error histograms as text and PNG
# ---------------------------------------------------------------------------
"""Histograms of the errors that a run measures (specification M10).

Each histogram is printed as text in its report and drawn as a PNG under
build/.  Both give the count, the median and the worst value, the one of
largest magnitude, with the place that it came from.  A histogram of no
values, or of a value that is not a finite number, fails rather than
print an empty section.
"""

from __future__ import annotations

import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path

from .data import ErsaError

BINS      = 12       # text and PNG bins
BAR_WIDTH = 40       # characters of the longest text bar


# ---------------------------------------------------------------------------
# Histogram
# ---------------------------------------------------------------------------

@dataclass
class Histogram:
    """The values of one kind of error, each with the place it was measured at."""
    title:  str
    unit:   str
    values: list[float] = field(default_factory=list)
    places: list[str] = field(default_factory=list)

    def add(self, value: float, place: str) -> None:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ErsaError(f"{self.title}: value {value!r} at {place} is not a finite number")
        self.values.append(float(value))
        self.places.append(place)

    def check(self) -> None:
        if not self.values:
            raise ErsaError(f"{self.title}: no value to draw")
        if len(self.values) != len(self.places):
            raise ErsaError(f"{self.title}: {len(self.values)} values but {len(self.places)} places")

    @property
    def count(self) -> int:
        return len(self.values)

    @property
    def median(self) -> float:
        self.check()
        return statistics.median(self.values)

    @property
    def worst(self) -> tuple[float, str]:
        """The value of largest magnitude and its place; the first of equals."""
        self.check()
        index = max(range(len(self.values)), key=lambda number: (abs(self.values[number]), -number))
        return self.values[index], self.places[index]


def edges(values: list[float], bins: int = BINS) -> list[float]:
    """BINS + 1 bin edges from the least value to the greatest."""
    low, high = min(values), max(values)
    if high == low:
        spread = abs(low) * 0.01 or 1.0
        low, high = low - spread, high + spread
    return [low + (high - low) * step / bins for step in range(bins + 1)]


def counts(values: list[float], bounds: list[float]) -> list[int]:
    """Values in each bin; the last bin holds its upper edge."""
    found = [0] * (len(bounds) - 1)
    for value in values:
        index = 0
        while index < len(found) - 1 and value >= bounds[index + 1]:
            index += 1
        found[index] += 1
    return found


# ---------------------------------------------------------------------------
# Text and PNG
# ---------------------------------------------------------------------------

def summary(histogram: Histogram) -> str:
    value, place = histogram.worst
    return (f"{histogram.title}: count {histogram.count}, median {histogram.median:.3g} {histogram.unit}, "
            f"worst {value:.3g} {histogram.unit} at {place}")


def text(histogram: Histogram, bins: int = BINS) -> list[str]:
    """The summary line and one line a bin, indented for a report."""
    histogram.check()
    bounds = edges(histogram.values, bins)
    found = counts(histogram.values, bounds)
    largest = max(found)
    lines = [f"  {summary(histogram)}"]
    for number, count in enumerate(found):
        bar = "#" * math.ceil(BAR_WIDTH * count / largest) if count else ""
        lines.append(f"    {bounds[number]:>10.3g} to {bounds[number + 1]:>10.3g}  {count:>6d}  {bar}".rstrip())
    return lines


def draw(histogram: Histogram, path: Path, bins: int = BINS) -> Path:
    """Write HISTOGRAM as a PNG at PATH, with labelled axes."""
    histogram.check()
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    value, place = histogram.worst
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    axes.hist(histogram.values, bins=edges(histogram.values, bins), color="0.45", edgecolor="black")
    axes.set_xlabel(f"{histogram.title} ({histogram.unit})")
    axes.set_ylabel("entries")
    axes.set_title(f"count {histogram.count}, median {histogram.median:.3g} {histogram.unit}, "
                   f"worst {value:.3g} {histogram.unit}", fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path


def folder_of(report: str | None) -> Path:
    """The PNG folder of a command: histograms beside its REPORT, or build/histograms without one."""
    return (Path(report).parent if report else Path("build")) / "histograms"


def section(histograms: list[Histogram], folder: Path | None, stem: str) -> list[str]:
    """Text lines of each histogram; with FOLDER also a PNG each, named STEM_<number>.png."""
    if not histograms:
        raise ErsaError(f"{stem}: no histogram to print")
    lines = []
    for number, histogram in enumerate(histograms, 1):
        if lines:
            lines.append("")
        lines += text(histogram)
        if folder is not None:
            path = draw(histogram, Path(folder) / f"{stem}_{number}.png")
            lines.append(f"    drawn in {path.name}")
    return lines


def shown(build, folder: Path | None, stem: str) -> list[str]:
    """The section of the histograms that BUILD() returns, or one line with the reason there is none.

    A report shows its histograms beside figures that it judges, so a
    value that can't be drawn names itself in the report rather than end
    the command that measured it.
    """
    try:
        return section(build(), folder, stem)
    except ErsaError as error:
        return [f"  no histogram: {error}"]
