#!/usr/bin/env python3
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CONTROLS = [("v(hdr_n)", "HDR_N"), ("v(vgnd_en)", "VGND_EN"), ("v(pch_en)", "PCH_EN"), ("v(wl_en)", "WL_EN"),
            ("v(ready)", "READY")]
RAILS = [("v(vdda)", "VDDA"), ("v(xmacro.vddp)", "VDDP"), ("v(xmacro.vgnd0)", "VGND0")]
ACCESS = [("v(clk)", "CLK"), ("v(q1)", "Q1")]
WINDOW_NS = (-20.0, 200.0)


def read_raw(path):
    """Vectors of an ngspice binary raw file with real data, by name."""
    data = open(path, "rb").read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        sys.exit(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    start = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[start:start + count]]
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points:
        sys.exit(f"{path}: {values.size} values for {count} vectors of {points} points")
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        sys.exit(f"{path}: values that are not finite")
    return dict(zip(names, table.T))


def ramp_start(time, rail):
    """Start of the last rise of the array rail, extrapolated from its 25% and 75% crossings."""
    after = time > 0.5 * time[-1]
    low, high = rail[after].min(), rail[after].max()
    crossings = []
    for fraction in (0.25, 0.75):
        level = low + fraction * (high - low)
        index = np.nonzero((rail[:-1] < level) & (rail[1:] >= level))[0][-1]
        crossings.append(np.interp(level, rail[index:index + 2], time[index:index + 2]))
    return crossings[0] - (crossings[1] - crossings[0]) / 2


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_wake_up.py RUN_FOLDER/wake_up.raw doc/img/wake_up.png")
    vectors = read_raw(sys.argv[1])
    missing = [name for name, _ in CONTROLS + RAILS + ACCESS if name not in vectors]
    if missing:
        sys.exit(f"{sys.argv[1]}: no {', '.join(missing)}")
    time = vectors["time"]
    start = ramp_start(time, vectors["v(vdda)"])
    shown = (time >= start + WINDOW_NS[0] * 1e-9) & (time <= start + WINDOW_NS[1] * 1e-9)
    nanoseconds = (time[shown] - start) * 1e9

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5))
    for axis, group, title in zip(axes, (CONTROLS, RAILS, ACCESS),
                                  ("sequencer at VDDAO", "array rail, periphery rail, VGND", "first access")):
        for name, label in group:
            axis.plot(nanoseconds, vectors[name][shown], label=label, linewidth=1.2)
        axis.set_ylabel("V")
        axis.set_title(title, fontsize=9, loc="left")
        axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time from SLEEP falling and the start of the VDDA ramp (ns)")
    axes[-1].set_xlim(*WINDOW_NS)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=100)


if __name__ == "__main__":
    main()
