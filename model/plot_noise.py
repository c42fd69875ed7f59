#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_noise.py   plots ring phase noise by source group
# -----------------------------------------------------------------------------
"""Writes the free ring's phase noise of each source group from a corner file
of the model bench, for doc/plots/ring-noise-tt.png:

    python3 model/plot_noise.py build/signoff/.../tt/corner.json doc/plots/ring-noise-tt.png
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import corner as corners                                     # noqa: E402

OFFSETS = (10e3, 100e6)
TARGET  = 800e6


def curves(noise, offsets):
    """L(f) in dBc/Hz of each group and of their sum."""
    lines = {name: noise.group(name).phase_noise_dbc(offsets) for name in noise.names}
    lines["sum"] = noise.phase_noise_dbc(offsets)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_noise.py", description="ring phase noise by source")
    parser.add_argument("corner", help="corner file of the model bench")
    parser.add_argument("output", help="PNG to write")
    options = parser.parse_args(argv)

    try:
        corner = corners.read(options.corner)
    except corners.CornerError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    noise = corner.ring_noise.at(TARGET)
    offsets = np.geomspace(*OFFSETS, 200)
    figure, axes = plot.subplots(figsize=(6, 4), dpi=100)
    for name, values in curves(noise, offsets).items():
        axes.semilogx(offsets, values, label=name, linewidth=2 if name == "sum" else 1,
                      color="black" if name == "sum" else None)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"free ring at {TARGET / 1e6:.0f} MHz, {corner.name}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(options.output, metadata={"Software": None})
    return 0


if __name__ == "__main__":
    sys.exit(main())
