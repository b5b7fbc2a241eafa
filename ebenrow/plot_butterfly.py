import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from ebenrow.snm import hold_snm, read_curves


def main(arguments=None):
    parser = argparse.ArgumentParser(description="butterfly of the hold bench at the retention rail")
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="CORNER=PATH of a hold_snm.txt")
    options = parser.parse_args(arguments)

    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=110)
    for run in options.runs:
        corner, path = run.split("=", 1)
        q_curve, qb_curve = read_curves(path)
        margins = hold_snm(q_curve, qb_curve)
        label = f"{corner}, SNM {margins.snm * 1e3:.0f} mV"
        line, = axes.plot(q_curve[0], q_curve[1], label=label)
        axes.plot(qb_curve[1], qb_curve[0], color=line.get_color())

    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.set_title("Hold butterfly at 0.45 V, schematic cell, nominal", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(options.output)


if __name__ == "__main__":
    main()
