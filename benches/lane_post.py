"""Post-processing of the lane bench (benches/lane.sp): PRBS7 errors, eye and sampling offsets.

Reads lane.dat in $SIGNOFF_DIR and prints, as `name = number`:
  errors              bit errors after lock: the larger of the self-synchronising checker's count
                      and the count against the sent bits after alignment (second review, case 1)
  bits_checked        bits the checker compared after it locked
  errors_vs_sent      mismatches against the sent bits over the aligned overlap
  eye_height_mv       RX pad, bits 16 on, all four UIs folded on one UI with the ideal bit clock:
                      max over the fold of min(1s) - max(0s)
  eye_width_ui        the widest interval in which every trace stays on its side of Vref
  sample_offset_r_ps  slicer r (dqs_t) sampling instant minus the eye centre, mean over bits
  sample_offset_f_ps  slicer f (dqs_c) alike
It also writes lane_eye.npz beside lane.dat for the eye plot (benches/plot_eye.py).
Any missing or unreadable input exits non-zero: a check that can't run fails.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lane_stim as S  # noqa: E402
from prbs import Checker, compare_aligned  # noqa: E402

UI_PS = 500.0
FIRST_EYE_BIT = 16
# The StrongARM's aperture: the instant it effectively samples its input, after the 50 %
# crossing of its clock, as benches/rx_aperture.sp measured it (+-2.5 ps) at each corner
# (`signoff sim signoff/gigdq.toml rx_aperture --corner C`, 2026-12-20; README, receiver).
# The sampling offset adds it to the clock crossing (finding F1). A design constant of the
# slicer: re-measure when the slicer changes.
APERTURE_PS = {"tt": 22.5, "ss_hot": 27.5, "ff_cold": 17.5}
READ_AFTER_PS = 450.0   # read q this long after its strobe edge (resolve <= 150 ps; next edge 1 ns)


def load(path):
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        raise SystemExit(f"lane_post: {path} holds no waveform")
    cols = {name: data[:, i] for i, name in enumerate(head)}
    t = cols.pop(head[0]) * 1e12  # ps
    out = {}
    for name, v in cols.items():
        key = name.replace("v(", "").replace(")", "")
        out[key] = v
    return t, out


def crossings(t, v, level, rising=True, after=0.0):
    s = v - level
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    tc = t[idx] + (t[idx + 1] - t[idx]) * (-s[idx]) / (s[idx + 1] - s[idx])
    return tc[tc > after]


def slicer_bits(t, w, vdd):
    bits = []
    for clk, q in (("dqs_t", "qr"), ("dqs_c", "qf")):
        edges = crossings(t, w[clk], vdd / 2, rising=True, after=S.T_C0 * 1000)
        for te in edges:
            tr = te + READ_AFTER_PS
            if tr >= t[-1]:
                continue
            bits.append((te, int(np.interp(tr, t, w[q]) > vdd / 2), clk))
    bits.sort()
    return bits


def fold(t, v, t0, nbits, first, step=1.0):
    tau = np.arange(0.0, UI_PS, step)
    rows = []
    for n in range(first, nbits):
        if t0 + (n + 1) * UI_PS > t[-1]:
            break
        rows.append(np.interp(t0 + n * UI_PS + tau, t, v))
    return tau, np.array(rows)


def eye_of(tau, V, labels, vref):
    ones = V[labels == 1]
    zeros = V[labels == 0]
    if len(ones) == 0 or len(zeros) == 0:
        return 0.0, -1.0, (0, 0), None, None
    upper = ones.min(axis=0)
    lower = zeros.max(axis=0)
    height = float((upper - lower).max())
    ok = (upper > vref) & (lower < vref)
    best, cur, start, span = 0, 0, 0, (0, 0)
    for i, good in enumerate(ok):
        if good:
            if cur == 0:
                start = i
            cur += 1
            if cur > best:
                best, span = cur, (start, i)
        else:
            cur = 0
    width = best * (tau[1] - tau[0]) if best else 0.0
    return width, height, span, upper, lower


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "lane.dat")
    if not os.path.exists(path):
        raise SystemExit(f"lane_post: no {path}")
    t, w = load(path)
    for need in ("dq_rx", "qr", "qf", "dqs_t", "dqs_c", "vref"):
        if need not in w:
            raise SystemExit(f"lane_post: lane.dat has no v({need})")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner not in APERTURE_PS:
        raise SystemExit(f"lane_post: no slicer aperture known for corner {corner}")
    aperture = APERTURE_PS[corner]
    vref = float(np.median(w["vref"]))
    sent = S.victim_bits()

    # ---- bits at the slicers, aligned to the sent stream, then the checker
    rx = slicer_bits(t, w, vdd)
    rbits = [b for _, b, _ in rx]
    err_cmp, compared, shift = compare_aligned(rbits, sent, max_shift=64)
    chk = Checker()
    if shift >= 0:
        for b in rbits[shift:shift + len(sent)]:
            chk.push(b)
    errors = max(chk.errors, err_cmp) if shift >= 0 else len(sent)
    print(f"errors = {errors}")
    print(f"bits_checked = {chk.checked}")
    print(f"errors_vs_sent = {err_cmp}")
    print(f"checker_errors = {chk.errors}")
    print(f"bits_compared = {compared}")

    # ---- eye at the RX pad: fold with the ideal bit clock, bit labels from the sent stream
    labels = np.array(sent[FIRST_EYE_BIT:])
    # first guess of bit 0's start at the pad: the strobe that sampled it, less half a UI
    t_guess = rx[shift][0] - UI_PS / 2 if 0 <= shift < len(rx) else S.T_LD0 * 1000 + 3000
    best = None
    for t0 in np.arange(t_guess - UI_PS, t_guess + UI_PS, 5.0):
        tau, V = fold(t, w["dq_rx"], t0, len(sent), FIRST_EYE_BIT, step=2.0)
        width, height, span, _, _ = eye_of(tau, V, labels[:V.shape[0]], vref)
        key = (width, height)
        if best is None or key > best[0]:
            best = (key, t0, span)
    if best is None:
        raise SystemExit("lane_post: the run is too short for the eye")
    (_, _), t0, span = best
    # refine on 1 ps and centre the eye in the fold
    tau, V = fold(t, w["dq_rx"], t0, len(sent), FIRST_EYE_BIT, step=2.0)
    centre = 0.5 * (tau[span[0]] + tau[span[1]])
    t0 = t0 + centre - UI_PS / 2
    tau, V = fold(t, w["dq_rx"], t0, len(sent), FIRST_EYE_BIT, step=1.0)
    lab = labels[:V.shape[0]]
    width, height, span, upper, lower = eye_of(tau, V, lab, vref)
    centre = 0.5 * (tau[span[0]] + tau[span[1]]) if width > 0 else UI_PS / 2
    print(f"eye_height_mv = {height * 1000:.1f}")
    print(f"eye_width_ui = {width / UI_PS:.4f}")

    # ---- sampling offsets: strobe crossing + aperture against the eye centre, per slicer
    used = []
    for clk, tag in (("dqs_t", "r"), ("dqs_c", "f")):
        offs = []
        for te, _, c in rx:
            if c != clk:
                continue
            ts = te + aperture
            n = np.floor((ts - t0) / UI_PS)
            if n < FIRST_EYE_BIT or n >= len(sent):
                continue
            pos = ts - t0 - n * UI_PS
            offs.append(pos - centre)
            used.append(pos)
        val = float(np.mean(offs)) if offs else float("nan")
        print(f"sample_offset_{tag}_ps = {val:.1f}")
        if not offs:
            raise SystemExit(f"lane_post: no {clk} strobe fell in the eye window")

    np.savez_compressed(os.path.join(run, "lane_eye.npz"), tau=tau, V=V, labels=lab, vref=vref,
                        t0=t0, centre=centre, height=height, width=width,
                        samples=np.array(used))
    return 0


if __name__ == "__main__":
    sys.exit(main())
