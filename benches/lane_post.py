"""Post-processing of the lane bench (benches/lane.sp): PRBS7 errors, eye, apertures and
sampling offsets.

Reads lane.dat in $SIGNOFF_DIR and prints, as `name = number`:
  errors              bit errors after lock: the larger of the self-synchronising checker's count
                      and the count against the sent bits after alignment (second review, case 1)
  bits_checked        bits the checker compared after it locked
  errors_vs_sent      mismatches against the sent bits over the aligned overlap
  eye_height_mv       RX pad, bits 16 on, all four UIs folded on one UI with the ideal bit clock:
                      max over the fold of min(1s) - max(0s)
  eye_width_ui        the widest interval in which every trace stays on its side of Vref
  slicer_aperture_r_ps, slicer_aperture_f_ps
                      the slicers' aperture at their own strobe edge, from the deck's probes: the
                      delay after the strobe's 50 % crossing at which a 40 mV input step stops
                      being seen (the boundary that misreads fewest probe samples); also the
                      probe samples, those misread, and the gap that brackets the boundary
  sample_offset_r_ps  slicer r (dqs_t) sampling instant (strobe crossing + aperture) minus the
                      eye centre, mean over bits
  sample_offset_f_ps  slicer f (dqs_c) alike
  lane_traniter       the deck's Newton iterations in the transient (ngspice `rusage traniter`,
                      from run.log): the lane's cost as a count, whatever the machine's load
  lane_tranpoints     its transient time points (`rusage tranpoints`)
  lane_traniter_per_bit  lane_traniter over bits_checked
It also writes lane_eye.npz beside lane.dat for the eye plot (benches/plot_eye.py).
lane_eye(path) returns the eye of a lane.dat for other scripts (the model check).
Any missing or unreadable input exits non-zero: a check that can't run fails.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lane_stim as S  # noqa: E402
from prbs import Checker, compare_aligned  # noqa: E402

UI_PS = 500.0
FIRST_EYE_BIT = 16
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




def supply(w):
    """The slicers' supply, read from the run (v(vdd_slc)); $SIGNOFF_VDD for an older lane.dat."""
    if "vdd_slc" in w:
        return float(np.median(w["vdd_slc"]))
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def received(t, w, vdd, sent):
    """Slicer bits in time order, and their alignment to the sent stream (compare_aligned)."""
    rx = slicer_bits(t, w, vdd)
    err, compared, shift = compare_aligned([b for _, b, _ in rx], sent, max_shift=64)
    return rx, err, compared, shift


def find_eye(t, v, vref, sent, t_guess):
    """The eye of the waveform v: bits FIRST_EYE_BIT on, folded on one UI with the ideal bit
    clock whose bit 0 starts near t_guess (ps); the fold's phase is searched over +-1 UI (5 ps,
    then centred on 1 ps). Returns height (V), width (ps), the phase t0, the centre in the fold
    and the folded traces."""
    labels = np.array(sent[FIRST_EYE_BIT:])
    best = None
    for t0 in np.arange(t_guess - UI_PS, t_guess + UI_PS, 5.0):
        tau, V = fold(t, v, t0, len(sent), FIRST_EYE_BIT, step=2.0)
        width, height, span, _, _ = eye_of(tau, V, labels[:V.shape[0]], vref)
        key = (width, height)
        if best is None or key > best[0]:
            best = (key, t0, span)
    if best is None:
        raise SystemExit("lane_post: the run is too short for the eye")
    (_, _), t0, span = best
    tau, V = fold(t, v, t0, len(sent), FIRST_EYE_BIT, step=2.0)
    centre = 0.5 * (tau[span[0]] + tau[span[1]])
    t0 = t0 + centre - UI_PS / 2
    tau, V = fold(t, v, t0, len(sent), FIRST_EYE_BIT, step=1.0)
    lab = labels[:V.shape[0]]
    width, height, span, _, _ = eye_of(tau, V, lab, vref)
    centre = 0.5 * (tau[span[0]] + tau[span[1]]) if width > 0 else UI_PS / 2
    return dict(height_mv=float(height * 1000), width_ui=float(width / UI_PS), t0_ps=float(t0),
                centre_ps=float(centre), tau=tau, V=V, labels=lab, vref=vref)


def lane_eye(path):
    """The eye at the RX pad of a lane run's lane.dat, as the lane bench measures it:
    dict(height_mv, width_ui, t0_ps, centre_ps, ...)."""
    t, w = load(path)
    for need in ("dq_rx", "qr", "qf", "dqs_t", "dqs_c", "vref"):
        if need not in w:
            raise SystemExit(f"lane_post: {path} has no v({need})")
    sent = S.victim_bits()
    rx, _, _, shift = received(t, w, supply(w), sent)
    # first guess of bit 0's start at the pad: the strobe that sampled it, less half a UI
    t_guess = rx[shift][0] - UI_PS / 2 if 0 <= shift < len(rx) else S.T_LD0 * 1000 + 3000
    return find_eye(t, w["dq_rx"], float(np.median(w["vref"])), sent, t_guess)


def aperture(t, w, clk, inp, q, vref, vdd):
    """A slicer's aperture from its probe: at each rising edge of the strobe `clk`, the delay of
    the probe input's step through Vref after the strobe's 50 % crossing, and the probe's
    decision read READ_AFTER_PS after the edge. Returns (aperture_ps, samples, misread, gap_ps),
    the aperture being the midpoint of the two delays where the decisions turn from 1 to 0, and
    gap_ps the distance between those two delays (the resolution, +-gap/2)."""
    samples = []
    steps = crossings(t, w[inp], vref, rising=True)
    for te in crossings(t, w[clk], vdd / 2, rising=True, after=S.T_C0 * 1000):
        if te + READ_AFTER_PS >= t[-1]:
            continue
        near = steps[(steps > te - 200.0) & (steps < te + 400.0)]
        if len(near) != 1:
            continue
        samples.append((near[0] - te, int(np.interp(te + READ_AFTER_PS, t, w[q]) > vdd / 2)))
    samples.sort()
    d = np.array([s[0] for s in samples])
    b = np.array([s[1] for s in samples])
    if len(b) < 10 or b.min() == b.max():
        raise SystemExit(f"lane_post: the {clk} probe's decisions do not turn over "
                         f"({len(b)} samples): no aperture")
    # boundary k: samples below it should read 1, from it on 0
    miss = [int((b[:k] == 0).sum() + (b[k:] == 1).sum()) for k in range(1, len(b))]
    k = 1 + int(np.argmin(miss))
    return 0.5 * (d[k - 1] + d[k]), len(b), min(miss), d[k] - d[k - 1]


def tran_counts(log_path):
    """ngspice's `rusage traniter tranpoints` from the deck's log: (iterations, time points)."""
    if not os.path.exists(log_path):
        raise SystemExit(f"lane_post: no {log_path}: no traniter count")
    text = open(log_path).read()
    out = []
    for label in ("Transient iterations", "Transient timepoints"):
        m = re.search(rf"^\s*{label}\s*=\s*(\d+)", text, re.M)
        if not m:
            raise SystemExit(f"lane_post: {log_path} holds no '{label}' (rusage)")
        out.append(int(m.group(1)))
    return tuple(out)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    traniter, tranpoints = tran_counts(os.path.join(run, "run.log"))
    path = os.path.join(run, "lane.dat")
    if not os.path.exists(path):
        raise SystemExit(f"lane_post: no {path}")
    t, w = load(path)
    for need in ("dq_rx", "qr", "qf", "dqs_t", "dqs_c", "vref", "inr", "qar", "inf", "qaf"):
        if need not in w:
            raise SystemExit(f"lane_post: lane.dat has no v({need})")
    vdd = supply(w)
    vref = float(np.median(w["vref"]))
    sent = S.victim_bits()

    # ---- bits at the slicers, aligned to the sent stream, then the checker
    rx, err_cmp, compared, shift = received(t, w, vdd, sent)
    chk = Checker()
    if shift >= 0:
        for _, b, _ in rx[shift:shift + len(sent)]:
            chk.push(b)
    errors = max(chk.errors, err_cmp) if shift >= 0 else len(sent)
    print(f"errors = {errors}")
    print(f"bits_checked = {chk.checked}")
    print(f"errors_vs_sent = {err_cmp}")
    print(f"checker_errors = {chk.errors}")
    print(f"bits_compared = {compared}")

    # ---- eye at the RX pad
    t_guess = rx[shift][0] - UI_PS / 2 if 0 <= shift < len(rx) else S.T_LD0 * 1000 + 3000
    eye = find_eye(t, w["dq_rx"], vref, sent, t_guess)
    print(f"eye_height_mv = {eye['height_mv']:.1f}")
    print(f"eye_width_ui = {eye['width_ui']:.4f}")
    t0, centre = eye["t0_ps"], eye["centre_ps"]

    # ---- apertures at the lane's strobe edges, then the sampling offsets (finding F1)
    used = []
    for clk, tag, inp, q in (("dqs_t", "r", "inr", "qar"), ("dqs_c", "f", "inf", "qaf")):
        apt, n, miss, gap = aperture(t, w, clk, inp, q, vref, vdd)
        print(f"slicer_aperture_{tag}_ps = {apt:.1f}")
        print(f"aperture_gap_{tag}_ps = {gap:.1f}")
        print(f"aperture_samples_{tag} = {n}")
        print(f"aperture_misread_{tag} = {miss}")
        offs = []
        for te, _, c in rx:
            if c != clk:
                continue
            ts = te + apt
            n = np.floor((ts - t0) / UI_PS)
            if n < FIRST_EYE_BIT or n >= len(sent):
                continue
            pos = ts - t0 - n * UI_PS
            offs.append(pos - centre)
            used.append(pos)
        if not offs:
            raise SystemExit(f"lane_post: no {clk} strobe fell in the eye window")
        print(f"sample_offset_{tag}_ps = {float(np.mean(offs)):.1f}")

    print(f"lane_traniter = {traniter}")
    print(f"lane_tranpoints = {tranpoints}")
    print(f"lane_traniter_per_bit = {traniter / max(chk.checked, 1):.1f}")

    np.savez_compressed(os.path.join(run, "lane_eye.npz"), tau=eye["tau"], V=eye["V"],
                        labels=eye["labels"], vref=vref, t0=t0, centre=centre,
                        height=eye["height_mv"] / 1000, width=eye["width_ui"] * UI_PS,
                        samples=np.array(used))
    return 0


if __name__ == "__main__":
    sys.exit(main())
