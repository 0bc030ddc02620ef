"""Generates doc/bathtub_tt.png and doc/training_tt.png from the model bench's run at the typical
corner (python3 -m jeweleye.model: the statistical model built from the schematic block benches,
and the RTL in Icarus on that corner's plant). The bathtubs are estimates from the model.

Usage: python3 doc/plot_model.py [RUN_FOLDER] [OUTPUT_FOLDER]
RUN_FOLDER is the bench's work folder and defaults to build/signoff/jeweleye.sim.model/spec/model/tt.
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def bathtubs(plots, output):
    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=80)
    for mode, colour in (("long", "tab:blue"), ("short", "tab:orange")):
        tub = plots[mode]
        axes.semilogy(tub["phase_ui"], tub["ber"], color=colour, lw=1,
                      label=f"{mode}, {tub['ppm']:+d} ppm: {tub['left_ui']:.2f} / +{tub['right_ui']:.2f} UI")
    axes.axhline(1e-12, color="grey", lw=0.8, ls=":")
    axes.axvline(0, color="tab:red", lw=1, ls="--", label="mean sampling phase")
    axes.set_ylim(1e-16, 1)
    axes.set_xlim(-0.8, 0.8)
    axes.set_xlabel("phase from the data slicers' mean sampling phase (UI)")
    axes.set_ylabel("BER (model estimate)")
    axes.set_title("Bathtubs at tt, worst frequency offset", fontsize=9)
    axes.legend(fontsize=6, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def training(plots, output):
    trace = plots["training"]
    word = np.asarray(trace["word"])
    figure, (code_axes, dlev_axes) = plt.subplots(2, 1, figsize=(4.5, 3.6), dpi=80, sharex=True)
    code_axes.plot(word, trace["code"], color="tab:blue", lw=0.8)
    code_axes.set_ylabel("pi code")
    dlev_axes.plot(word, trace["dlev_ev"], color="tab:green", lw=0.8, label="dlev even")
    dlev_axes.plot(word, trace["dlev_od"], color="tab:purple", lw=0.8, label="dlev odd")
    dlev_axes.set_ylabel("dlev code")
    locked = np.nonzero(np.asarray(trace["locked"]) > 0)[0]
    for axes in (code_axes, dlev_axes):
        if locked.size:
            axes.axvline(word[locked[0]], color="tab:red", lw=0.8, ls="--")
        axes.grid(alpha=0.3)
    dlev_axes.set_xlabel("word (lock dashed)")
    dlev_axes.legend(fontsize=7, loc="lower right")
    code_axes.set_title("Acquisition and delay training at tt, long channel, RTL on the model's plant", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/jeweleye.sim.model/spec/model/tt"
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc"
    plots = json.loads((run / "plots.json").read_text())
    bathtubs(plots, output / "bathtub_tt.png")
    training(plots, output / "training_tt.png")


if __name__ == "__main__":
    main()
