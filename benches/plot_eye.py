"""Eye plot of a lane run: python3 benches/plot_eye.py RUN_FOLDER OUT.png

Reads lane_eye.npz that benches/lane_post.py left in the run folder (RX pad, bits 16 on, folded
on one UI with the ideal bit clock) and draws the traces, Vref, the eye opening and where each
slicer samples. The title names the run folder, so the plot names the run that made it.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(run, out):
    d = np.load(os.path.join(run, "lane_eye.npz"))
    tau, V, vref = d["tau"], d["V"], float(d["vref"])
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    for row in V:
        ax.plot(tau, row, color="tab:blue", lw=0.4, alpha=0.35)
    ax.axhline(vref, color="k", lw=0.8, ls="--", label=f"Vref {vref:.3f} V")
    c = float(d["centre"])
    w = float(d["width"])
    ax.axvspan(c - w / 2, c + w / 2, color="tab:green", alpha=0.12,
               label=f"width {w / 500:.3f} UI, height {float(d['height']) * 1000:.0f} mV")
    s = d["samples"]
    if len(s):
        ax.plot(s, np.full_like(s, vref), "r|", ms=10, label="slicer sampling instants")
    ax.set_xlim(0, 500)
    ax.set_xlabel("time in UI fold (ps)")
    ax.set_ylabel("RX pad (V)")
    parts = os.path.normpath(run).split(os.sep)
    ax.set_title("lane eye at the RX pad: " + "/".join(parts[-4:]), fontsize=8)
    ax.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
