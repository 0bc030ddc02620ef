# Generates doc/channel_loss.png, the differential insertion and return loss of
# both channel modes from the RLGC model in jeweleye/channel.py.
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jeweleye import channel  # noqa: E402

OUTPUT = ROOT / "doc" / "channel_loss.png"


def main():
    frequency = np.linspace(0, 5e9, 501)
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)

    for mode, colour in (("short", "tab:blue"), ("long", "tab:red")):
        network = channel.channel_network(frequency, mode)
        insertion = -20 * np.log10(np.abs(network.s[:, 1, 0]))
        driver_side = -20 * np.log10(np.abs(network.s[:, 0, 0]))
        receiver_side = -20 * np.log10(np.abs(network.s[:, 1, 1]))
        loss_1ghz = channel.insertion_loss_db([1e9], mode)[0]

        axes[0].plot(frequency / 1e9, -insertion, colour, label=f"{mode} ({loss_1ghz:.1f} dB at 1 GHz)")
        axes[1].plot(frequency[1:] / 1e9, -driver_side[1:], colour, label=f"{mode}, driver side")
        axes[1].plot(frequency[1:] / 1e9, -receiver_side[1:], colour, linestyle="--", label=f"{mode}, receiver side")

    axes[0].set_title("Differential insertion loss")
    axes[0].set_ylabel("S21 (dB)")
    axes[1].set_title("Differential return loss")
    axes[1].set_ylabel("S11, S22 (dB)")
    for axis in axes:
        axis.set_xlabel("Frequency (GHz)")
        axis.set_xlim(0, 5)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)

    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
