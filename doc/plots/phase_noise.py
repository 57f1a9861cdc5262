#!/usr/bin/env python3
"""Closed-loop phase noise by source from one spectrum file of the model's jitter mode.

usage: python3 doc/plots/phase_noise.py SPECTRUM_CSV --run TEXT [--corner tt] [--n 20] [--output doc/phase_noise.png]
"""

import argparse
import math
from pathlib import Path

from columns import columns

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

CURVES = [("phase_noise_dbc_hz", "every source"), ("dco_white_dbc_hz", "DCO white alone"),
          ("dco_flicker_dbc_hz", "DCO 1/f, header and bias alone"), ("detector_dbc_hz", "detector alone"),
          ("noiseless_dbc_hz", "noiseless (bang-bang and sigma-delta)"), ("sigma_delta_dbc_hz", "sigma-delta share")]
LOW_HZ, HIGH_HZ = 10e3, 125e6
# power average over twentieths of a decade, because a bin of three segments scatters by several dB
PER_DECADE = 20


def read(path):
    return columns(path, ["offset_hz"] + [name for name, _ in CURVES], finite=False)


def smoothed(offsets, values):
    groups = {}
    for offset, value in zip(offsets, values):
        if not LOW_HZ <= offset <= HIGH_HZ or not math.isfinite(value):
            continue
        key = math.floor(math.log10(offset) * PER_DECADE)
        groups.setdefault(key, []).append((offset, 10 ** (value / 10)))
    points = []
    for key in sorted(groups):
        members = groups[key]
        offset = math.exp(sum(math.log(item[0]) for item in members) / len(members))
        points.append((offset, 10 * math.log10(sum(item[1] for item in members) / len(members))))
    return [point[0] for point in points], [point[1] for point in points]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spectrum", type=Path)
    parser.add_argument("--run", required=True, help="the run whose parameter files fed the model, as the title names it")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "phase_noise.png")
    options = parser.parse_args()
    columns = read(options.spectrum)

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, label in CURVES:
        offsets, values = smoothed(columns["offset_hz"], columns[name])
        style = {"linewidth": 2.0, "color": "black"} if name == "phase_noise_dbc_hz" else {"linewidth": 1.0}
        axes.semilogx(offsets, values, label=label, **style)
        if name == "phase_noise_dbc_hz":
            bottom, top = min(values) - 35, max(values) + 5

    # the sigma-delta's share falls far below the rest near the band's low end
    axes.set_ylim(bottom, top)
    axes.set_xlim(LOW_HZ, HIGH_HZ)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel(f"L(f) at {options.n * 0.25:.1f} GHz (dBc/Hz)")
    axes.set_title(f"closed loop, {options.corner}, N = {options.n}, model estimate\n"
                   f"parameters of the {options.run}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(options.output)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main()
