"""Generates doc/eye_tt_long.png, the PRBS7 eye at the slicer input from the lane bench's run at the
typical corner (python3 -m jeweleye.lane, long channel, every block as a transistor schematic).

Usage: python3 doc/plot_eye.py [RUN_FOLDER] [OUTPUT]
RUN_FOLDER is the bench's work folder and defaults to build/signoff/jeweleye.sim.lane/spec/lane/tt.
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jeweleye import lane, measure  # noqa: E402


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/jeweleye.sim.lane/spec/lane/tt"
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/eye_tt_long.png"
    codes = json.loads((run / "codes.json").read_text())
    corner = (run / "lane" / "lane.sp").read_text().splitlines()[0].split()[-1]
    wave = measure.read_wrdata(run / "lane" / "lane.txt")
    t, y = wave["time"], wave["y"]

    nominal = lane.PATTERN_START + codes["cursor_delay"]
    ui = lane.UI
    first, last = 16, int((t[-1] - nominal) / ui) - 2
    bits = measure.prbs7(lane.pattern_bits(codes["flight"]))[first:last]
    eye = measure.eye(t, y, bits, nominal + first * ui, ui)

    # fold two UI around every nominal sampling instant
    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=80)
    phases = np.linspace(-ui, ui, 201)
    for k in range(first, last):
        instants = nominal + k * ui + phases
        axes.plot(phases / ui, 1e3 * np.interp(instants, t, y), color="tab:blue", lw=0.4, alpha=0.25)
    axes.axvline(eye["centre"] / ui, color="tab:green", lw=1, label="eye centre")
    axes.axvline(0, color="tab:red", lw=1, ls="--", label="pulse peak")
    axes.set_xlabel("phase from the extracted pulse peak (UI)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(f"PRBS7, long channel, {corner}: {1e3 * eye['height']:.0f} mV, {eye['width'] / ui:.2f} UI",
                   fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
