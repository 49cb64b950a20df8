#!/usr/bin/env python3
"""Plots a whole-receiver run's waveforms (the rx.dat a function, pce or
rails deck writes) into a small PNG: the two rails with their targets and
5 % bands, the coil node, and SN's current (positive forward).  Usage:
  tools/plot_function.py RUN_FOLDER/rx.dat OUT.png "title"
Needs matplotlib (not used by CI)."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import rxmeas  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    data = rxmeas.load(argv[1])
    t = rxmeas.need(data, "time") * 1e6
    fig, axes = plt.subplots(4, 1, figsize=(7, 7.5), sharex=True, dpi=90)
    for ax, name, target in ((axes[0], "vdc1", rxmeas.VDC1_T), (axes[1], "vdc2", rxmeas.VDC2_T)):
        ax.plot(t, rxmeas.need(data, name), lw=0.7, color="C0")
        ax.axhline(target, color="k", lw=0.6)
        ax.axhspan(0.95 * target, 1.05 * target, color="C2", alpha=0.15)
        ax.set_ylabel(f"{name.upper()} (V)")
    axes[1].axhline(1.32, color="C3", lw=0.6, ls="--")
    axes[2].plot(t, rxmeas.need(data, "ac"), lw=0.4, color="C1")
    axes[2].set_ylabel("AC (V)")
    axes[3].plot(t, 1e3 * rxmeas.need(data, "isn"), lw=0.4, color="C4")
    axes[3].axhline(0, color="k", lw=0.6)
    axes[3].set_ylabel("SN (mA)")
    axes[3].set_xlabel("time (us)")
    a, b = rxmeas.RX_FROM * 1e6, (rxmeas.RX_FROM + rxmeas.RX_PERIODS * rxmeas.T0) * 1e6
    for ax in axes:
        ax.axvspan(a, b, color="0.9", zorder=0)
    fig.suptitle(argv[3], fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
