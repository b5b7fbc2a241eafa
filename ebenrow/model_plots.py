import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ebenrow import model, model_bench  # noqa: E402

FLOOR = 1e-40  # plotted in place of a probability below it


NO_WORD_LINE = "the word line of the kept read swings only"


def run_points(folder):
    """Block runs of the model bench under folder, each as (corner, vdd, temp, run folder).

    A run whose word line never rose is left out and named in skipped; any other failed run is an error.
    """
    points, skipped = [], []
    for header in sorted(Path(folder).glob("spec/model/*/header.spice")):
        text = header.read_text()
        log = header.parent / "command.log"
        if not log.exists() or "ebenrow.model_bench:" in log.read_text():
            reason = log.read_text() if log.exists() else "no command log"
            if NO_WORD_LINE not in reason:
                raise model.ModelError(f"{header.parent}: the model bench failed")
            skipped.append(header.parent.name)
            continue
        corner = text.split("\n", 1)[0].lstrip("* ").split()[0]
        vdd = re.search(r"(?m)^\.param vdd=(\S+)", text)
        temp = re.search(r"(?m)^\.temp (\S+)", text)
        if not (vdd and temp):
            raise model.ModelError(f"{header}: no supply or temperature")
        key = (corner, float(vdd[1]), float(temp[1]))
        if key not in {point[:3] for point in points}:
            points.append((*key, header.parent))
    if not points:
        raise model.ModelError(f"no model bench runs under {folder}")
    return points, skipped


def evaluate(run):
    """Worst-pattern separation and bit-error probability of a word of 16 from one run's blocks."""
    netlist_text = (run / "cells.spice").read_text()
    _, sense, rising = model_bench.column_bench_parts()
    flat = model_bench.column_is_flat(netlist_text)
    blocks = model_bench.fit_blocks(run, _supply(run), netlist_text if flat else None, sense, rising)
    pattern, separation = model.worst_separation(blocks, model.WORD_BITS)
    spread = model_bench.fit_spread(run, blocks.vdd)
    return separation, model.bit_error_probability(blocks, spread, pattern)


def _supply(run):
    found = re.search(r"(?m)^\.param vdd=(\S+)", (run / "header.spice").read_text())
    return float(found[1])


def _caption(skipped):
    return f"\nno word line at {', '.join(skipped)}" if skipped else ""


def plot_separation(points, skipped, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.8))
    corners = sorted({corner for corner, *_ in points})
    for corner in corners:
        rows = sorted((vdd, evaluate(run)[0]) for name, vdd, _, run in points if name == corner)
        axes.plot([vdd for vdd, _ in rows], [1000 * value for _, value in rows], marker="o", label=corner)
    axes.axhline(150, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("separation at sense time (mV)")
    axes.set_title(f"Read-bitline separation, model, worst pattern\ncorners {', '.join(corners)}{_caption(skipped)}", fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_bit_errors(points, skipped, path):
    figure, axes = plt.subplots(figsize=(5.5, 3.8))
    corners = sorted({corner for corner, *_ in points})
    for temp in sorted({temp for _, _, temp, _ in points}):
        rows = sorted((vdd, evaluate(run)[1]) for _, vdd, t, run in points if t == temp)
        axes.semilogy([vdd for vdd, _ in rows], [max(value, FLOOR) for _, value in rows], marker="o", label=f"{temp:g} C")
    axes.set_ylim(FLOOR / 10, 1.5)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("bit-error probability")
    axes.set_title(f"Bit-error probability, model, worst pattern, corner {', '.join(corners)}\n"
                   f"values below {FLOOR:g} drawn at {FLOOR:g}{_caption(skipped)}", fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebenrow.model_plots",
                                     description="Separation and bit-error plots of the read-bitline model from model bench runs.")
    parser.add_argument("supply_runs", help="output folder of signoff sim ... model over corners and supplies")
    parser.add_argument("temperature_runs", help="output folder of signoff sim ... model over temperatures and supplies")
    parser.add_argument("images", help="folder for the PNG files")
    options = parser.parse_args(arguments)
    try:
        images = Path(options.images)
        plot_separation(*run_points(options.supply_runs), images / "model_separation.png")
        plot_bit_errors(*run_points(options.temperature_runs), images / "model_bit_errors.png")
    except (model.ModelError, model_bench.BenchError, OSError) as error:
        print(f"ebenrow.model_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
