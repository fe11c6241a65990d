"""Playback report and histograms"""

import csv
import io
from pathlib import Path

import numpy

from essotables.playback import behaviour as model
from essotables.reports import REPORTS
from essotables.playback import decks, figures

# histogram panels: figure, terminal and axis label
PANELS = (("peak", "vdd", "VDD peak (%)"), ("peak", "vss", "VSS peak (%)"), ("charge", "vdd", "VDD charge (%)"),
          ("charge", "vss", "VSS charge (%)"), ("crossing", None, "crossing (% of delay, 40 ps floor)"))
BINS = 40

REPORT = REPORTS / "playback.md"
EDGES = REPORTS / "playback_edges.csv"


def edges_csv(comparisons: dict) -> str:
    """Every per-edge error, one row each"""
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(("cell", "corner", "variant", "setup", "driver", "edge", "kind", "vdd_peak_pct", "vss_peak_pct",
                     "vdd_charge_pct", "vss_charge_pct", "crossing_pct", "crossing_ps"))
    for (cell, corner), by_variant in comparisons.items():
        for variant, items in by_variant.items():
            for item in items:
                for error in item.edges:
                    writer.writerow((cell, corner, variant, item.setup, item.number, error.index, error.kind,
                                     *(f"{getattr(error, kind)[terminal]:.5g}" for kind in ("peak", "charge")
                                       for terminal in figures.TERMINALS),
                                     f"{error.crossing:.5g}", f"{error.crossing_ps:.5g}"))
    return stream.getvalue()


def histograms(comparisons: dict, folder: Path) -> list[Path]:
    """One figure a variant: a row of per-edge error histograms for each setup"""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    written = []
    folder.mkdir(parents=True, exist_ok=True)
    for variant in model.VARIANTS:
        figure, axes = pyplot.subplots(len(decks.SETUPS), len(PANELS), figsize=(18, 12), squeeze=False)
        for row, setup in enumerate(decks.SETUPS):
            items = [item for by_variant in comparisons.values() for item in by_variant[variant]
                     if item.setup == setup and not item.failure]
            for column, (kind, terminal, label) in enumerate(PANELS):
                values = [error.crossing if kind == "crossing" else getattr(error, kind)[terminal]
                          for item in items for error in item.edges]
                axis = axes[row][column]
                axis.hist(numpy.asarray(values), bins=BINS)
                bound = figures.CROSSING_BOUND if kind == "crossing" else figures.EDGE_BOUND
                for sign in (-1, 1):
                    axis.axvline(sign * bound, color="red", linewidth=0.8)
                axis.set_title(f"{setup}: {label}", fontsize=9)
        figure.suptitle(f"Per-edge errors of the {model.TITLES[variant]} model against the transistor netlist, "
                        "every driver and corner")
        figure.tight_layout()
        path = folder / f"playback_{variant}.png"
        figure.savefig(path, dpi=80)
        pyplot.close(figure)
        written.append(path)
    return written
