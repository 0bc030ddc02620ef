"""Generates doc/bathtub_tt.png and doc/training_tt.png from the model bench's run at the typical
corner (python3 -m jeweleye.model: the statistical model built from the schematic block benches,
and the RTL in Icarus on that corner's plant). The bathtubs are estimates from the model. The
training trace draws the pi offset, the data-clock delay code, dlev and the state against words.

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


STATE_NAMES = ("wait", "cal", "settle", "acquire", "track", "failed", "train")


def signed_offset(codes, steps=128):
    """pi code unwrapped over its 128-step wrap, as steps from the first word's code."""
    moves = (np.diff(codes) + steps // 2) % steps - steps // 2
    return np.concatenate(([0.0], np.cumsum(moves)))


def training(plots, output):
    trace = plots["training"]
    word = np.asarray(trace["word"])
    figure, panels = plt.subplots(4, 1, figsize=(4.5, 5.6), dpi=80, sharex=True)
    pi_axes, delay_axes, dlev_axes, state_axes = panels

    pi_axes.plot(word, signed_offset(np.asarray(trace["code"], dtype=int)), color="tab:blue", lw=0.8)
    pi_axes.set_ylabel("pi offset\n(steps)", fontsize=8)
    delay_axes.plot(word, trace["data_delay"], color="tab:orange", lw=0.8)
    delay_axes.set_ylabel("delay code", fontsize=8)
    dlev_axes.plot(word, trace["dlev_ev"], color="tab:green", lw=0.8, label="even")
    dlev_axes.plot(word, trace["dlev_od"], color="tab:purple", lw=0.8, label="odd")
    dlev_axes.set_ylabel("dlev code", fontsize=8)
    dlev_axes.legend(fontsize=7, loc="lower right")
    state_axes.step(word, trace["state"], where="post", color="black", lw=0.8)
    state_axes.set_yticks(range(len(STATE_NAMES)), STATE_NAMES, fontsize=6)
    state_axes.set_xlabel("word (lock dashed)")

    locked = np.nonzero(np.asarray(trace["locked"]) > 0)[0]
    for axes in panels:
        if locked.size:
            axes.axvline(word[locked[0]], color="tab:red", lw=0.8, ls="--")
        axes.grid(alpha=0.3)
    pi_axes.set_title("Training at tt, long channel, RTL on the model's plant", fontsize=9)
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
