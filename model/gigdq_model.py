"""Measurement record: one JSON a corner, written by benches/gigdq.py."""
import copy
import json
import math
import os
import sys

import numpy as np
from scipy.ndimage import gaussian_filter1d

_BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
if _BENCHES not in sys.path:
    sys.path.insert(0, _BENCHES)
import lane_stim  # noqa: E402  (the lane's seed, aggressor offsets, words)
from lane_post import FIRST_EYE_BIT, eye_of, fold  # noqa: E402  (the lane's fold and eye)
from prbs import prbs7  # noqa: E402

N_SLICES = 24           # sst_drv: 24 x 960 ohm slices, P of them on the post cursor at code P
R_SLICE = 960.0         # one slice's target chord at VDDQ/2
ZQ_SLICES = 4           # ZQ replica: 4 slices against RZQ (240 ohm)
N_ZQ, N_TRIM, N_DCD, N_FFE = 32, 64, 32, 8
TRIM_PATHS = ("main", "replica")   # the pad, and replica A's psdl input
EDGE_PATHS = ("main", "replica", "pm_s0", "pm_s1")   # pm_sS: pad_mon's out at swap S
UI_PS = 500.0           # 2.0 Gb/s
PSDL_STAGES = 64
PSDL_GAIN = (0.5, 8.0, 0.01)  # the count law's gain: searched from, to, step


class ModelInputError(ValueError):
    """The measurement record is missing, garbled or inconsistent."""


# ---------------------------------------------------------------- the record
def _get(d, path):
    node = d
    for key in path.split("."):
        if not isinstance(node, dict) or key not in node:
            raise ModelInputError(f"record has no '{path}'")
        node = node[key]
    return node


def _num(d, path, positive=False):
    v = _get(d, path)
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ModelInputError(f"'{path}' is not a number: {v!r}")
    if not math.isfinite(v):
        raise ModelInputError(f"'{path}' is {v}")
    if positive and v <= 0:
        raise ModelInputError(f"'{path}' must be above 0, is {v}")
    return float(v)


def _arr(d, path, shape):
    """A float array of the given shape (None: any length >= 2 on that axis), all finite."""
    v = _get(d, path)
    try:
        a = np.array(v, dtype=float)
    except (TypeError, ValueError):
        raise ModelInputError(f"'{path}' is not a numeric array of shape {shape}") from None
    if a.ndim != len(shape) or any(n is not None and a.shape[i] != n
                                   for i, n in enumerate(shape)):
        want = " x ".join("N" if n is None else str(n) for n in shape)
        raise ModelInputError(f"'{path}' has shape {a.shape}, wants {want}")
    if any(n is None and a.shape[i] < 2 for i, n in enumerate(shape)):
        raise ModelInputError(f"'{path}' is too short: {a.shape}")
    bad = ~np.isfinite(a)
    if bad.any():
        raise ModelInputError(f"'{path}' holds {int(bad.sum())} non-finite value(s) "
                              f"(first at index {tuple(int(i) for i in np.argwhere(bad)[0])})")
    return a


def _code(d, path, n):
    v = _get(d, path)
    if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v < n:
        raise ModelInputError(f"'{path}' must be an integer code 0..{n - 1}, is {v!r}")
    return v


def _sign(d, path, default):
    """A decision polarity (+1 or -1); the default where the record gives none."""
    try:
        v = _get(d, path)
    except ModelInputError:
        return default
    if v not in (1, -1, 1.0, -1.0):
        raise ModelInputError(f"'{path}' must be +1 or -1, is {v!r}")
    return int(v)


N_TAPS = 32
PSDL_POLS = {+1: "p0", -1: "p1"}     # +1: one-hot pulse, pol 0; -1: one-cold pulse, pol 1


def _psdl_line(rec, key, ref_tap):
    """One polarity of the psdl as benches/psdl.sp measured it, with its count law fitted to its
    sweep. tap_loss_ps[K]: width lost from the psdl input to the fine line's input at coarse tap
    K, for a wide pulse; stage_ps[N]: fine stage N's shrink; S_n = stage_ps[0] + .. +
    stage_ps[n-1]. A pulse of width w at the psdl input, u = w - tap_loss_ps[K], reaches the
    fine line as
        x = u + offset - (gain - 1) max(0, knee - u)
    and sets the latch of every stage N with S_(N+1) < x, so that count = #{N : S_(N+1) < x}.
    offset holds the latch's set threshold and the dead width; below knee (the sweep's widest
    u) a narrow pulse loses gain - 1 ps more in the last coarse units for each ps it is narrower;
    above it the wide-pulse figures hold. gain and offset reproduce the most points of the
    bench's own count sweep at tap ref_tap: each point (w_i, n_i) asks S_(n_i) < x_i <=
    S_(n_i + 1) (x_i <= S_1 for a count of 0, x_i > S_64 for 64). Gain 1 where it reproduces
    as many as any other; else the middle of the gains that reproduce the most; the offset in
    the middle of its interval."""
    path = f"psdl.{key}"
    tap = _arr(rec, f"{path}.tap_loss_ps", (N_TAPS,))
    stage = _arr(rec, f"{path}.stage_ps", (PSDL_STAGES,))
    if (stage <= 0).any():
        n = int(np.argmax(stage <= 0))
        raise ModelInputError(f"'{path}.stage_ps[{n}]' is {stage[n]}: a fine stage that does "
                              f"not shrink the pulse")
    cum = np.concatenate([[0.0], np.cumsum(stage)])
    if "sweep_width_ps" not in _get(rec, path):           # synthetic lines: gain 1, offset 0
        if not rec.get("synthetic", False):
            raise ModelInputError(f"record has no '{path}.sweep_width_ps'")
        return {"tap_loss_ps": tap, "stage_ps": stage, "cum_ps": cum, "offset_ps": 0.0,
                "gain": 1.0, "knee_ps": 0.0, "fit": "no sweep (synthetic record): gain 1, offset 0"}
    sw = _arr(rec, f"{path}.sweep_width_ps", (None,))
    sn = _arr(rec, f"{path}.sweep_count", (len(sw),))
    if (sn != np.round(sn)).any() or (sn < 0).any() or (sn > PSDL_STAGES).any():
        raise ModelInputError(f"'{path}.sweep_count' must hold counts 0..{PSDL_STAGES}")
    if not ((sn > 0) & (sn < PSDL_STAGES)).any():
        raise ModelInputError(f"'{path}.sweep_count' has no unclipped count to fix the offset")
    wf = sw - tap[ref_tap]
    n = sn.astype(int)
    edge = np.concatenate([[-np.inf], cum[1:], [np.inf]])  # count n: edge[n] < x <= edge[n+1]

    def best_offset(g):
        lo, hi = edge[n] - g * wf, edge[n + 1] - g * wf    # offset in (lo, hi] for each point
        top, pick = -1, None
        for b in hi[np.isfinite(hi)]:
            inside = (lo < b) & (b <= hi)
            if inside.sum() > top:
                top, pick = int(inside.sum()), (float(np.max(lo[inside])), float(b))
        a, b = pick
        return top, (b if not np.isfinite(a) else 0.5 * (a + b))

    gains = np.round(np.arange(PSDL_GAIN[0], PSDL_GAIN[1] + 1e-9, PSDL_GAIN[2]), 6)
    fits = [best_offset(g) for g in gains]        # every point lies at or below the knee
    most = max(m for m, _ in fits)
    ok = [i for i, (m, _) in enumerate(fits) if m == most]
    one = [i for i in ok if gains[i] == 1.0]
    i = one[0] if one else ok[len(ok) // 2]
    knee = float(wf.max())
    gain = float(gains[i])
    off = fits[i][1] + (gain - 1.0) * knee         # x = gain u + b at u <= knee

    def counts(w):
        return np.array([int(np.sum(cum[1:] < _psdl_x(u, gain, off, knee) - 1e-9))
                         for u in w - tap[ref_tap]])

    err = np.abs(counts(sw) - sn)
    # F23: the first pulse after an enable, as wide as the sweep's first point, read warm_count
    drop = 0
    if "warm_count" in _get(rec, path):
        warm = _num(rec, f"{path}.warm_count")
        if warm != round(warm) or not 0 <= warm <= PSDL_STAGES:
            raise ModelInputError(f"'{path}.warm_count' must be a count 0..{PSDL_STAGES}")
        drop = max(0, int(sn[0]) - int(warm))
    fit = (f"gain {gain:.2f} under {knee:.1f} ps, offset {off:+.2f} ps from {len(sw)} sweep points at tap {ref_tap}: "
           f"{int(np.sum(err == 0))} reproduced, largest count error {int(err.max())}")
    return {"tap_loss_ps": tap, "stage_ps": stage, "cum_ps": cum, "offset_ps": off,
            "gain": gain, "knee_ps": knee, "fit": fit, "fit_max_err": int(err.max()),
            "fit_reproduced": int(np.sum(err == 0)), "sweep": (sw, sn), "first_drop": drop}


def _psdl_x(u, gain, offset, knee):
    """The width a pulse brings to the fine line, u = w - tap_loss_ps[K] (_psdl_line)."""
    return u + offset - (gain - 1.0) * max(0.0, knee - u)


def _load_psdl(rec, synthetic):
    """The psdl part of a record. Measured (benches/psdl.sp): psdl.p0 and psdl.p1 (one-hot
    pol 0, one-cold pol 1), each with tap_loss_ps[32], stage_ps[64], sweep_width_ps[],
    sweep_count[] and its sweep's ref_tap (psdl.ref_tap where a line has none), and psdl.source. A synthetic record (model/fixtures) may instead
    give one stage_ps and tap_ps for both polarities: tap K loses K tap_ps, every stage
    stage_ps."""
    source = _get(rec, "psdl.source")
    if not isinstance(source, str):
        raise ModelInputError("'psdl.source' is not text")
    node = _get(rec, "psdl")
    if "p0" not in node and "p1" not in node:
        if not synthetic:
            raise ModelInputError("record's psdl has no measured lines 'p0' and 'p1' (a single "
                                  "stage_ps and tap_ps are for synthetic records only)")
        s = _num(rec, "psdl.stage_ps", positive=True)
        t = _num(rec, "psdl.tap_ps", positive=True)
        lines = {}
        for pol in PSDL_POLS:
            stage = np.full(PSDL_STAGES, s)
            lines[pol] = {"tap_loss_ps": t * np.arange(N_TAPS), "stage_ps": stage,
                          "cum_ps": np.concatenate([[0.0], np.cumsum(stage)]),
                          "offset_ps": 0.0, "gain": 1.0, "knee_ps": 0.0,
                          "fit": f"synthetic: stages {s} ps, taps {t} ps"}
        return {"source": source, "ref_tap": None, "lines": lines}
    ref = _code(rec, "psdl.ref_tap", N_TAPS)
    # each polarity's sweep ran at its own reference tap where the record says so
    lines = {pol: _psdl_line(rec, key, _code(rec, f"psdl.{key}.ref_tap", N_TAPS)
                             if "ref_tap" in _get(rec, f"psdl.{key}") else ref)
             for pol, key in PSDL_POLS.items()}
    return {"source": source, "ref_tap": ref, "lines": lines}


class Corner:
    """The measurement record of one corner, checked, as arrays.

    replica_offset_ps: width added to a pulse by replica A and by replica B ahead of the psdl
    (F3's replica offset; the record carries none, so it defaults to 0 and tests set it)."""

    PARTS = {"zq": ("slice", "zq_cmp"), "qec": ("trim", "edges", "psdl"),
             "eye": ("pulse", "codes")}

    def __init__(self, rec, replica_offset_ps=(0.0, 0.0), need=("zq", "qec", "eye")):
        if not isinstance(rec, dict):
            raise ModelInputError("the record is not a JSON object")
        self.record = rec
        self.name = _get(rec, "corner")
        if not isinstance(self.name, str) or not self.name:
            raise ModelInputError(f"'corner' is not a name: {self.name!r}")
        self.synthetic = bool(rec.get("synthetic", False))
        self.vdd = _num(rec, "vdd", positive=True)
        self.vddq = _num(rec, "vddq", positive=True)
        self.temp = _num(rec, "temp")
        self.runs = _get(rec, "runs")
        if not isinstance(self.runs, dict):
            raise ModelInputError("'runs' is not an object")

        self.ui = UI_PS
        self.parts = set()
        for part, keys in self.PARTS.items():
            if part not in need and not any(k in rec for k in keys):
                continue
            self.parts.add(part)
            getattr(self, "_load_" + part)(rec)
        self.replica_offset_ps = {"A": float(replica_offset_ps[0]),
                                  "B": float(replica_offset_ps[1]), "pm": 0.0}

    def needs(self, part):
        if part not in self.parts:
            raise ModelInputError(f"record has no {part} part ({', '.join(self.PARTS[part])})")

    def _load_zq(self, rec):
        self.pu_chord = _arr(rec, "slice.pu_chord_ohm", (N_ZQ,))
        self.pd_chord = _arr(rec, "slice.pd_chord_ohm", (N_ZQ,))
        for name, r in (("pu", self.pu_chord), ("pd", self.pd_chord)):
            if (r <= 0).any():
                raise ModelInputError(f"'slice.{name}_chord_ohm' holds a resistance <= 0")
        self.zq_offset_mv = _num(rec, "zq_cmp.offset_mv")
        self.rzq = _num(rec, "zq_cmp.rzq_ohm", positive=True)
        self.zq_offset_s1_mv = None
        if "offset_s1_mv" in rec["zq_cmp"]:
            self.zq_offset_s1_mv = _num(rec, "zq_cmp.offset_s1_mv")
        self.zq_polarity = (_sign(rec, "zq_cmp.polarity", +1), _sign(rec, "zq_cmp.polarity_s1", -1))

    def _load_qec(self, rec):
        # trim.PATH.rise_ps[K][code], fall_ps[K][code]: the delay that phase K's trim code adds
        # to the rising and to the falling data edge of the windows it opens, code 0 = 0
        self.trim = {}
        for path in TRIM_PATHS:
            rise = _arr(rec, f"trim.{path}.rise_ps", (4, N_TRIM))
            fall = _arr(rec, f"trim.{path}.fall_ps", (4, N_TRIM))
            for name, a in (("rise_ps", rise), ("fall_ps", fall)):
                if np.abs(a[:, 0]).max() > 1e-9:
                    raise ModelInputError(f"'trim.{path}.{name}[K][0]' must be 0, is "
                                          f"{a[:, 0].tolist()}")
            self.trim[path] = {+1: (rise, fall), -1: (fall, rise)}
        self.trim_source = _get(rec, "trim.source")
        if not isinstance(self.trim_source, str):
            raise ModelInputError("'trim.source' is not text")
        # the largest step of any code on the replicas, either edge (the QEC's resolution)
        self.trim_step_ps = float(max(np.abs(np.diff(a, axis=1)).max()
                                      for a in self.trim["replica"][+1]))

        # skew.PATH.dev_ps[K]: how far phase K's edge moves beyond its own bench phase's skew
        # when bench phase skew.phase is skew.skew_ps late (the clock path passes part of a
        # skew on to the other phases); none in the record: each skew moves its own phase only
        self.skew_dev = {}
        if "skew" in rec:
            ref = _code(rec, "skew.phase", 4)
            size = _num(rec, "skew.skew_ps", positive=True)
            for path in TRIM_PATHS:
                dev = _arr(rec, f"skew.{path}.dev_ps", (4,))
                self.skew_dev[path] = np.roll(dev, -ref) / size  # [K - J] for a skew on J
        # edges.PATH.rise_ps[K][d], fall_ps[K][d]: bench phase K to the edge window K opens, at
        # trims 0 and dcd code d; main at the pad's mid-level, replica at psdl's input; pm_sS
        # at pad_mon out's 50 % crossing at swap S for the pad's rising (rise_ps) and falling
        # (fall_ps) data edge, whichever way out turns
        self.edges = {}
        for path in EDGE_PATHS:
            self.edges[path] = {
                +1: (_arr(rec, f"edges.{path}.rise_ps", (4, N_DCD)),
                     _arr(rec, f"edges.{path}.fall_ps", (4, N_DCD))),
            }
            rise, fall = self.edges[path][+1]
            self.edges[path][-1] = (fall, rise)     # a one-cold pulse opens on a fall
        self.replica_source = _get(rec, "edges.replica_source")
        if not isinstance(self.replica_source, str):
            raise ModelInputError("'edges.replica_source' is not text")

        self.psdl = _load_psdl(rec, self.synthetic)
        self.psdl_source = self.psdl["source"]
        # the figures the logic's bounds and notes quote: the largest fine stage and the mean
        # coarse tap over both polarities
        self.stage_ps = max(float(line["stage_ps"].max()) for line in self.psdl["lines"].values())
        self.tap_ps = float(np.mean([(line["tap_loss_ps"][-1] - line["tap_loss_ps"][0]) / 31.0
                                     for line in self.psdl["lines"].values()]))

    def _load_eye(self, rec):
        self.dt = _num(rec, "pulse.dt_ps", positive=True)
        if _num(rec, "pulse.ui_ps", positive=True) != UI_PS:
            raise ModelInputError(f"'pulse.ui_ps' must be the lane's UI, {UI_PS} ps")
        spu = self.ui / self.dt
        if abs(spu - round(spu)) > 1e-9:
            raise ModelInputError(f"'pulse.ui_ps' {self.ui} is not a whole number of "
                                  f"'pulse.dt_ps' {self.dt}")
        self.spu = int(round(spu))
        self.v_lo = _num(rec, "pulse.v_lo")
        self.v_hi = _num(rec, "pulse.v_hi")
        self.vref = _num(rec, "pulse.vref")
        if not self.v_lo < self.vref < self.v_hi:
            raise ModelInputError(f"'pulse.vref' {self.vref} is not between v_lo {self.v_lo} "
                                  f"and v_hi {self.v_hi}")
        self.hot = _arr(rec, "pulse.hot", (4, None))
        self.cold = _arr(rec, "pulse.cold", (4, self.hot.shape[1]))
        self.xtalk = _arr(rec, "pulse.xtalk", (2, None))
        self.t_flight = _num(rec, "pulse.t_flight_ps")
        for i in range(2):
            if abs(self.xtalk[i][0]) > 0.05:
                raise ModelInputError(f"'pulse.xtalk[{i}]' starts at {self.xtalk[i][0]} V: it "
                                      f"must be the victim's change from its quiet level")
        if self.hot.shape[1] < 2 * self.spu:
            raise ModelInputError(f"'pulse.hot' holds {self.hot.shape[1]} samples, under 2 UI")
        for k in range(4):
            # a 1 in a 0 background rises, a 0 in a 1 background falls, both within 2 UI of
            # the ideal start of their UI (t = 0: flight time removed)
            for name, p, sign in (("hot", self.hot[k], +1), ("cold", self.cold[k], -1)):
                i = int(np.argmax(sign * p))
                if sign * p[i] <= 0:
                    raise ModelInputError(f"'pulse.{name}[{k}]' has the wrong sign "
                                          f"(peak {p[i]:+.4f} V): hot and cold swapped?")
                if i * self.dt >= 2 * self.ui:
                    raise ModelInputError(f"'pulse.{name}[{k}]' peaks at {i * self.dt} ps, "
                                          f"not in its UI: flight time not removed?")
        self.codes = {"zq_pu": _code(rec, "codes.zq_pu", N_ZQ),
                      "zq_pd": _code(rec, "codes.zq_pd", N_ZQ)}

    @classmethod
    def load(cls, path_or_dict, replica_offset_ps=(0.0, 0.0), need=("zq", "qec", "eye")):
        """need: the parts that must be in the record (zq: slice curves and comparator; qec:
        trims per path, phase and edge, edges and psdl; eye: pulses); a part present is always
        checked."""
        if isinstance(path_or_dict, dict):
            return cls(path_or_dict, replica_offset_ps, need)
        try:
            with open(path_or_dict) as f:
                rec = json.load(f)
        except OSError as e:
            raise ModelInputError(f"cannot read record {path_or_dict}: {e}") from None
        except ValueError as e:
            raise ModelInputError(f"record {path_or_dict} is not valid JSON: {e}") from None
        return cls(rec, replica_offset_ps, need)


def _check_code(name, v, n):
    if isinstance(v, bool) or int(v) != v or not 0 <= v < n:
        raise ValueError(f"{name} must be an integer 0..{n - 1}, is {v!r}")
    return int(v)


# ---------------------------------------------------------------- ZQ
def zq_cmp(c, side, pu, pd, swap):
    """zq_cmp's decision for a replica at codes pu, pd (0..31), swap 0 or 1.

    Each slice leg is its measured chord at VDDQ/2 (linear about the balance point, where the
    decision is made):
      side "pu": v(zq) = VDDQ RZQ / (RZQ + R_pu(pu)/4)
      side "pd": v(zq) = VDDQ R_pd(pd) / (R_pu(pu) + R_pd(pd))
    ref = VDDQ/2 (the divider, ideal; its error is in the measured thresholds). The comparator
    turns where v(zq) - ref crosses its measured threshold off_s at that swap, and its measured
    polarity p_s says which way (+1: cmp rises as v(zq) rises):
      cmp = (p_s (v(zq) - ref - off_s) > 0)
    A working comparator reads p_0 = +1 and p_1 = -1 (swap exchanges the inputs); where the record
    gives no swap-1 threshold, off_1 = -off_0 (the same offset seen from the other input), so
      cmp = (v(zq) - ref > offset)     swap = 0
      cmp = (ref - v(zq) > offset)     swap = 1
    """
    c.needs("zq")
    pu = _check_code("pu", pu, N_ZQ)
    pd = _check_code("pd", pd, N_ZQ)
    if swap not in (0, 1):
        raise ValueError(f"swap must be 0 or 1, is {swap!r}")
    r_pu = c.pu_chord[pu] / ZQ_SLICES
    if side == "pu":
        v_zq = c.vddq * c.rzq / (c.rzq + r_pu)
    elif side == "pd":
        r_pd = c.pd_chord[pd] / ZQ_SLICES
        v_zq = c.vddq * r_pd / (r_pu + r_pd)
    else:
        raise ValueError(f"side must be 'pu' or 'pd', is {side!r}")
    off = c.zq_offset_mv if swap == 0 else (
        -c.zq_offset_mv if c.zq_offset_s1_mv is None else c.zq_offset_s1_mv)
    return int(c.zq_polarity[swap] * ((v_zq - c.vddq / 2) * 1e3 - off) > 0)


# ---------------------------------------------------------------- QEC and DCD
def trim_ps(c, path, edge, k, code):
    """The delay phase k's trim code adds to a rising (edge +1) or falling (edge -1) data edge
    that window k opens, along `path` (main: the pad; replica: psdl's input), as the chain deck
    measured it on a running clock (trim.source)."""
    c.needs("qec")
    if path not in c.trim or edge not in (1, -1):
        raise ValueError(f"path 'main' or 'replica' and edge +1 or -1, not {path!r}, {edge!r}")
    rise, fall = c.trim[path][+1]
    return float((rise if edge == 1 else fall)[_check_code("k", k, 4)][
        _check_code("code", code, N_TRIM)])


def skew_at_phases(c, path, skew_ps):
    """Each phase's edge shift along `path` for skews s_J on the bench phases, from the record's
    skew part (a skew of S on phase r moved phase K's edge by S delta_Kr + dev[K]):
        s'_K = s_K + sum_J g[K - J mod 4] s_J,     g[i] = dev[i + r mod 4] / S
    with g = 0 where the record has no skew part."""
    s = np.array([float(x) for x in skew_ps])
    g = c.skew_dev.get(path)
    if g is None:
        return s
    return s + np.array([sum(g[(k - j) % 4] * s[j] for j in range(4)) for k in range(4)])


def ui_widths_ps(c, trims, dcd, skew_ps, path="replica", pol=+1):
    """Width of a one-hot (pol +1) or one-cold (pol -1) pulse in each UI k through a path at
    dcd code d, from the measured edges, never from superposition (F8). Each boundary's edge
    is made by its own phase's buffer and moved by that phase's trim for that edge:
      width_hot(k)  = UI + [s_k+1 + tfall_k+1(t_k+1) + fall[k+1][d]]
                         - [s_k   + trise_k(t_k)     + rise[k][d]]
      width_cold(k) = UI + [s_k+1 + trise_k+1(t_k+1) + rise[k+1][d]]
                         - [s_k   + tfall_k(t_k)     + fall[k][d]]
    indices mod 4; trims 0..63 per phase; s_k phase k's shift for skew_ps on the bench phases
    (skew_at_phases); rise, fall of the path (main: at the pad; replica: at psdl's input; pm_s0,
    pm_s1: at pad_mon's out, indexed by the pad's edge) and trise, tfall, s_k of the path whose
    edges it carries (pad_mon's: the main path's)."""
    c.needs("qec")
    if path not in c.edges:
        raise ValueError(f"path must be one of {', '.join(EDGE_PATHS)}, is {path!r}")
    if pol not in (1, -1):
        raise ValueError(f"pol must be +1 or -1, is {pol!r}")
    if len(trims) != 4 or len(skew_ps) != 4:
        raise ValueError("trims and skew_ps hold one value a phase (4)")
    t = [_check_code(f"trims[{k}]", trims[k], N_TRIM) for k in range(4)]
    d = _check_code("dcd", dcd, N_DCD)
    if not all(math.isfinite(float(x)) for x in skew_ps):
        raise ValueError(f"skew_ps must be finite: {skew_ps!r}")
    tpath = "replica" if path == "replica" else "main"
    s = skew_at_phases(c, tpath, skew_ps)
    opens, closes = c.edges[path][pol]
    t_open, t_close = c.trim[tpath][pol]
    w = []
    for k in range(4):
        j = (k + 1) % 4
        w.append(float(c.ui + s[j] + t_close[j][t[j]] + closes[j][d]
                       - s[k] - t_open[k][t[k]] - opens[k][d]))
    return w


def pm_widths_ps(c, trims, dcd, skew_ps, swap, word=+1):
    """The pulse at pad_mon's out (psdl's pm) for a one-hot (word +1: a 1 in UI k of every
    nibble) or one-cold (word -1) word at the pad, swap 0 or 1: from the pad's opening edge to
    its closing edge as pad_mon passes them (edges.pm_sS), so that at swap 1, where out is
    inverted, a one-hot word makes a negative pulse of this width."""
    if swap not in (0, 1):
        raise ValueError(f"swap must be 0 or 1, is {swap!r}")
    return ui_widths_ps(c, trims, dcd, skew_ps, f"pm_s{swap}", word)


def pm_count(c, trims, dcd, skew_ps, k, word, swap, tap):
    """psdl's count of pad_mon's pulse for UI k, word +1 (one-hot) or -1 (one-cold), at swap
    0 or 1, coarse tap `tap`: pol = one-cold XOR swap, so the psdl measures a positive pulse,
    through that polarity's count law (psdl_count, input pm)."""
    k = _check_code("k", k, 4)
    if word not in (1, -1):
        raise ValueError(f"word must be +1 or -1, is {word!r}")
    pol = int(word == -1) ^ int(swap)
    w = pm_widths_ps(c, trims, dcd, skew_ps, swap, word)[k]
    return psdl_count(c, w, tap, -1 if pol else +1, "pm")


def pad_readings(c, trims, dcd, skew_ps, tap):
    """The sixteen pad readings {(k, word, swap): count} of one DCD or CAL measurement."""
    return {(k, word, swap): pm_count(c, trims, dcd, skew_ps, k, word, swap, tap)
            for k in range(4) for word in (1, -1) for swap in (0, 1)}


def pad_dcd_sum(c, trims, dcd, skew_ps, tap):
    """D = sum over UIs and both swaps of (one-hot - one-cold) counts: 4 x the pad's one-hot
    less one-cold width in counts; pad_mon's own offset and rise/fall difference cancel between
    the swaps, the pol stage's between the words."""
    r = pad_readings(c, trims, dcd, skew_ps, tap)
    return sum(word * n for (k, word, swap), n in r.items())


def pad_counts(c, trims, dcd, skew_ps, tap):
    """pad_k = UI k's one-hot and one-cold counts at both swaps, summed (4 x its phase part
    plus a constant common to all UIs)."""
    r = pad_readings(c, trims, dcd, skew_ps, tap)
    return [sum(n for (j, _, _), n in r.items() if j == k) for k in range(4)]


def ui_widths_1010_ps(c, trims, dcd, skew_ps):
    """The four UIs of a repeating 1010 (a 1 in UI 0) at the pad (main path): UIs 0 and 2 are
    one-hot windows, 1 and 3 one-cold."""
    hot = ui_widths_ps(c, trims, dcd, skew_ps, path="main", pol=+1)
    cold = ui_widths_ps(c, trims, dcd, skew_ps, path="main", pol=-1)
    return [hot[0], cold[1], hot[2], cold[3]]


def ui_widths_0101_ps(c, trims, dcd, skew_ps):
    """The four UIs of a repeating 0101 at the pad: UIs 1 and 3 one-hot, 0 and 2 one-cold."""
    hot = ui_widths_ps(c, trims, dcd, skew_ps, path="main", pol=+1)
    cold = ui_widths_ps(c, trims, dcd, skew_ps, path="main", pol=-1)
    return [cold[0], hot[1], cold[2], hot[3]]


def psdl_count(c, width_ps, tap, pol=+1, replica="A"):
    """Fine stages a pulse of width_ps at the psdl input outlasts, at coarse tap `tap`, pol +1
    (one-hot, the psdl's pol 0) or -1 (one-cold, pol 1), from that polarity's measured line
    (_psdl_line): with u = width_ps + offset(replica) - tap_loss_ps[tap] and x from _psdl_x,
      count = #{N in 0..63 : S_(N+1) < x}      (S_n: the first n stages' shrink)
    never an assumed stage delay where the record is measured (psdl.source says where).
    replica "A" or "B" (with its offset), or "pm" (pad_mon's out, no offset)."""
    if pol not in (1, -1):
        raise ValueError(f"pol must be +1 or -1, is {pol!r}")
    c.needs("qec")
    if replica not in c.replica_offset_ps:
        raise ValueError(f"replica must be 'A', 'B' or 'pm', is {replica!r}")
    tap = _check_code("tap", tap, N_TAPS)
    width_ps = float(width_ps)
    if not math.isfinite(width_ps):
        raise ValueError(f"width_ps must be finite, is {width_ps}")
    line = c.psdl["lines"][pol]
    u = width_ps + c.replica_offset_ps[replica] - line["tap_loss_ps"][tap]
    x = _psdl_x(u, line["gain"], line["offset_ps"], line["knee_ps"])
    return int(np.sum(line["cum_ps"][1:] < x - 1e-9))


def psdl_first_count(c, count, pol=+1):
    """The first read after psdl's enable (F23): that polarity's count less first_drop, the
    sweep's first count less the warm-up pulse's (benches/psdl.sp: the first pulse after the
    operating point, as wide as the sweep's first point); 0 where the record has no warm-up read
    or both read 0 (the drop is then not measured)."""
    if pol not in (1, -1):
        raise ValueError(f"pol must be +1 or -1, is {pol!r}")
    c.needs("qec")
    return max(0, int(count) - int(c.psdl["lines"][pol].get("first_drop", 0)))


def psdl_note(c):
    out = []
    for pol, key in PSDL_POLS.items():
        line = c.psdl["lines"][pol]
        st, tl = line["stage_ps"], line["tap_loss_ps"]
        out.append(f"{key}: 64 fine stages {st.min():.3f} to {st.max():.3f} ps "
                   f"(span {line['cum_ps'][-1]:.1f} ps), taps 0..31 lose {tl[0]:.1f} to "
                   f"{tl[-1]:.1f} ps; {line['fit']}")
    return "psdl: " + "; ".join(out) + f"; from: {c.psdl_source}"


# ---------------------------------------------------------------- pulses
def pulse_h(c, k):
    """The part of phase k's response that the bit sets: h_k = (hot_k - cold_k) / 2 (equal to
    hot_k for a linear driver; the mean of the two otherwise)."""
    return 0.5 * (c.hot[k] - c.cold[k])


def pulse_ffe(c, k, ffe):
    """RX pad pulse of a 1 in UI k at FFE code P, from the ffe-0 pulses. At code P, P of the 24
    slices drive the inverted previous bit:
        pad[n] = ((24 - P) x[n] + P (1 - x[n-1])) / 24        (swing units)
    so a 1 in UI k gives
        p_k(t) = ((24 - P) h_k(t) - P h_k+1(t - UI)) / 24
    about the level the background sets. Assumes the driver linear (the post slices' pulse is
    the main slices' pulse of phase k+1, scaled by their share); the lane bench on transistors
    measures what that costs. The array is one UI longer than the record's pulses."""
    c.needs("eye")
    P = _check_code("ffe", ffe, N_FFE)
    k = _check_code("k", k, 4)
    n = c.hot.shape[1]
    p = np.zeros(n + c.spu)
    p[:n] += (N_SLICES - P) * pulse_h(c, k)
    p[c.spu:] -= P * pulse_h(c, (k + 1) % 4)
    return p / N_SLICES


def xtalk_pulse(c, i):
    """Victim RX pad, less its quiet level, for a one-UI 1 on aggressor i (t = 0 at the start
    of that UI)."""
    return c.xtalk[i]


def _moved(p, a, b, dt, ui):
    """Pulse p (one UI wide, t = 0 at its UI's start) with its opening edge moved by a ps and its
    closing edge by b ps: p'(t) = s(t - a) - s(t - UI - b), s(t) = sum_j p(t - j UI), the step
    that the pulse and its copies one UI apart build (p = s(t) - s(t - UI) exactly)."""
    n, spu = len(p), int(round(ui / dt))
    s = np.zeros(n)
    for j in range(0, n, spu):
        s[j:] += p[:n - j]
    t = np.arange(n) * dt
    return (np.interp(t - a, t, s, left=0.0, right=s[-1])
            - np.interp(t - ui - b, t, s, left=0.0, right=s[-1]))


def at_codes(c, trims, dcd):
    """The corner with its pulses moved from the codes they were measured at (record: codes) to
    QEC trims t_k and DCD code d, by the main path's measured trims and edges at the pad: a 1 in
    UI k opens on a rise at boundary k and closes on a fall at boundary k+1, a 0 the other way
    round, and each edge e (rise or fall) at boundary k moves by
        trim_e,k(t_k) - trim_e,k(m_k) + edge_e,k[d] - edge_e,k[m_d]       (m: the measured codes)
    Nothing else of the pulse changes (the driver and channel as measured)."""
    c.needs("eye")
    c.needs("qec")
    if len(trims) != 4:
        raise ValueError("trims hold one code a phase (4)")
    t = [_check_code(f"trims[{k}]", trims[k], N_TRIM) for k in range(4)]
    d = _check_code("dcd", dcd, N_DCD)
    m = [_code(c.record, f"codes.t{k}", N_TRIM) for k in range(4)]
    md = _code(c.record, "codes.dcd", N_DCD)
    edge = {+1: c.edges["main"][+1][0], -1: c.edges["main"][+1][1]}
    trim = {+1: c.trim["main"][+1][0], -1: c.trim["main"][+1][1]}

    def move(k, e):
        k %= 4
        return float(trim[e][k][t[k]] - trim[e][k][m[k]] + edge[e][k][d] - edge[e][k][md])

    out = copy.copy(c)
    out.hot = np.array([_moved(c.hot[k], move(k, +1), move(k + 1, -1), c.dt, c.ui)
                        for k in range(4)])
    out.cold = np.array([_moved(c.cold[k], move(k, -1), move(k + 1, +1), c.dt, c.ui)
                         for k in range(4)])
    return out


# ---------------------------------------------------------------- the pattern eye
def lane_bits(nbits=None):
    """The lane's victim bits and its two aggressors' bits (benches/lane_stim.py): PRBS7 from
    the lane's seed, LSB first; the aggressors are the same PRBS7 at the lane's bit offsets."""
    n = 8 * lane_stim.NWORDS if nbits is None else int(nbits)
    full = prbs7(n + max(lane_stim.AGG_SHIFT), lane_stim.SEED)
    return full[:n], [full[s:s + n] for s in lane_stim.AGG_SHIFT]


def pattern_wave(c, bits, ffe, aggressors=None):
    """RX pad waveform by superposition, bit n in UI n (phase n mod 4), t = 0 at bit 0's start:
        v(t) = (v_lo + v_hi)/2 + 1/2 sum_n (2 x[n] - 1) p_(n mod 4)(t - n UI)
               + sum_i sum_n a_i[n] xt_i(t - n UI)
    with the bits before bit 0 at 0. Returns (t_ps, v)."""
    bits = [int(b) for b in bits]
    if not bits or any(b not in (0, 1) for b in bits):
        raise ValueError("bits must be a non-empty list of 0 and 1")
    p = [pulse_ffe(c, k, ffe) for k in range(4)]
    pre = -(-len(p[0]) // c.spu)                     # zeros ahead: the pulse's length in UI
    x = [0] * pre + bits
    n_t = len(x) * c.spu + len(p[0])
    v = np.full(n_t, 0.5 * (c.v_lo + c.v_hi))
    for m, b in enumerate(x):
        i = m * c.spu
        v[i:i + len(p[0])] += 0.5 * (2 * b - 1) * p[(m - pre) % 4]
    for i, agg in enumerate(aggressors or []):
        xt = xtalk_pulse(c, i)
        for m, a in enumerate([0] * pre + [int(b) for b in agg][:len(bits)]):
            if a:
                j = m * c.spu
                seg = v[j:j + len(xt)]
                seg += xt[:len(seg)]
    t = (np.arange(n_t) - pre * c.spu) * c.dt
    return t, v


def _lane_fold_eye(c, t, v, bits):
    """The lane's eye (benches/lane_post.py): fold from bit 16 on with the ideal bit clock,
    the fold start scanned for the widest, then highest eye, then centred."""
    labels = np.array(bits[FIRST_EYE_BIT:])
    best = None
    for t0 in np.arange(-c.ui, c.ui, 5.0):
        tau, V = fold(t, v, t0, len(bits), FIRST_EYE_BIT, step=2.0)
        width, height, span, _, _ = eye_of(tau, V, labels[:V.shape[0]], c.vref)
        if best is None or (width, height) > best[0]:
            best = ((width, height), t0, span)
    if best is None or best[0][0] <= 0:
        t0 = 0.0 if best is None else best[1]
    else:
        _, t0, span = best
        tau, V = fold(t, v, t0, len(bits), FIRST_EYE_BIT, step=2.0)
        t0 += 0.5 * (tau[span[0]] + tau[span[1]]) - c.ui / 2
    tau, V = fold(t, v, t0, len(bits), FIRST_EYE_BIT, step=1.0)
    if V.shape[0] == 0:
        raise ValueError(f"{len(bits)} bits leave no bit after bit {FIRST_EYE_BIT} to fold")
    lab = labels[:V.shape[0]]
    width, height, span, upper, lower = eye_of(tau, V, lab, c.vref)
    centre = 0.5 * (tau[span[0]] + tau[span[1]]) if width > 0 else c.ui / 2
    return dict(width_ui=width / c.ui, height_mv=height * 1e3, t0_ps=float(t0),
                centre_ps=float(centre), tau_ps=tau, upper=upper, lower=lower, rows=V.shape[0])


def pattern_eye(c, bits=None, ffe=0, aggressors=True):
    """The eye of the lane's bits by superposition: `bits` is a bit count (the lane's PRBS7) or
    the victim's bits (then the aggressors are the lane's PRBS7 at its offsets, of that length);
    aggressors True (the lane's), False, or the two aggressors' bit lists. Folded as the lane
    folds (from bit 16, four UIs on one, ideal bit clock, Vref = the record's vref)."""
    if bits is None or isinstance(bits, (int, np.integer)):
        victim, aggs = lane_bits(bits)
    else:
        victim = [int(b) for b in bits]
        _, aggs = lane_bits(len(victim))
    if aggressors is False:
        aggs = []
    elif aggressors is not True:
        aggs = [list(a) for a in aggressors]
        if len(aggs) != 2:
            raise ValueError("aggressors: True, False or two bit lists")
    t, v = pattern_wave(c, victim, ffe, aggs)
    eye = _lane_fold_eye(c, t, v, victim)
    eye.update(ffe=int(ffe), bits=len(victim), aggressors=bool(aggs), vref=c.vref)
    return eye


def pick_ffe(c, bits=None):
    """The FFE code with the largest pattern-eye height x width (lane's bits, aggressors on);
    a closed eye scores 0; ties go to the lower code."""
    best = None
    for P in range(N_FFE):
        e = pattern_eye(c, bits, P, aggressors=True)
        score = max(e["height_mv"], 0.0) * e["width_ui"]
        if best is None or score > best[0]:
            best = (score, P)
    return best[1]


# ---------------------------------------------------------------- the statistical eye
def _on_grid(p, dt, tau):
    """p(tau), p sampled at 0, dt, 2 dt, ..., and 0 outside it (linear between samples)."""
    return np.interp(tau, np.arange(len(p)) * dt, p, left=0.0, right=0.0)


def _shift_rows(a, s):
    """out[r, i] = a[r, i - s[r]], zero where i - s[r] falls outside."""
    i = np.arange(a.shape[1])[None, :] - s[:, None]
    ok = (i >= 0) & (i < a.shape[1])
    return np.where(ok, np.take_along_axis(a, np.clip(i, 0, a.shape[1] - 1), axis=1), 0.0)


def _sum_pdf(values, dv):
    """PDF of a sum of independent two-point terms {lo, hi} (probability 1/2 each), one PDF a
    row: the convolution of the terms' PDFs on a grid of dv (each term rounded to it).
    values: list of (lo, hi) arrays, one value a row. Returns (pdf, base): row r holds
    P(sum = (base[r] + i) dv) in column i."""
    terms = [(np.rint(lo / dv).astype(int), np.rint(hi / dv).astype(int)) for lo, hi in values]
    terms.sort(key=lambda t: np.abs(t[1] - t[0]).max())     # small first: the support grows late
    n_rows = len(terms[0][0]) if terms else 1
    width = 1 + sum(int(np.abs(hi - lo).max()) for lo, hi in terms)
    pdf = np.zeros((n_rows, width))
    pdf[:, 0] = 1.0
    base = np.zeros(n_rows, dtype=int)
    occ = 1                                                   # columns in use so far
    for lo, hi in terms:
        base += np.minimum(lo, hi)
        d = np.abs(hi - lo)
        if d.max() == 0:
            continue
        n = occ + int(d.max())
        pdf[:, :n] = 0.5 * (pdf[:, :n] + _shift_rows(pdf[:, :n], d))
        occ = n
    return pdf[:, :occ], base


def _runs(ok):
    """(start, end) of the longest run of True, or None."""
    best, cur, start = None, 0, 0
    for i, g in enumerate(ok):
        if g:
            if cur == 0:
                start = i
            cur += 1
            if best is None or cur > best[1] - best[0] + 1:
                best = (start, i)
        else:
            cur = 0
    return best


def stat_eye(c, ffe=0, rj_ps=5.0, ber=1e-12, aggressors=True, dv_mv=0.25, step_ps=1.0):
    """Statistical eye at FFE code P, an estimate. At sampling instant tau of a bit in phase k
    (tau from the start of its UI), with independent, equally likely bits:
        v = (v_lo + v_hi)/2 +- 1/2 p_k(tau) + ISI + XT
        ISI = sum_(j != 0) 1/2 d_j p_(k-j)(tau + j UI),   d_j = +-1       (victim's other bits)
        XT  = sum_i sum_j a_ij xt_i(tau + j UI),            a_ij = 0 or 1  (aggressors)
    The ISI PDF is the convolution of the two-point PDFs {+-c_j/2} of the cursors, the crosstalk
    PDF that of {0, x_ij}; on a dv grid (each cursor rounded to it). Errors at threshold v:
        BER_k(tau, v) = 1/2 P(v_1 < v) + 1/2 P(v_0 > v)
    averaged over the four phases (the fold holds them equally). Random jitter moves the
    sampling instant by a Gaussian of rj_ps rms:
        BER(tau, v) = integral BER_0(tau - u, v) N(u; 0, rj) du.
    width_ui: the longest tau interval with BER(tau, vref) <= ber; height_mv: the longest v
    interval with BER <= ber at the best tau. Assumes the driver linear (pulse_ffe), the
    bits independent (PRBS7 is not, over 7 bits), crosstalk as measured on its two aggressors,
    and RJ as the only jitter beyond the pulses' own edges."""
    if not (rj_ps >= 0 and math.isfinite(rj_ps)) or not 0 < ber < 0.5:
        raise ValueError(f"rj_ps must be >= 0 and ber in (0, 0.5): {rj_ps}, {ber}")
    p = [pulse_ffe(c, k, ffe) for k in range(4)]
    xts = [xtalk_pulse(c, i) for i in range(2)] if aggressors else []
    dv = dv_mv * 1e-3
    ui = c.ui
    t_pk = float(np.argmax(np.mean(p, axis=0))) * c.dt
    tau = np.arange(t_pk - ui, t_pk + ui + step_ps / 2, step_ps)
    n_tau = len(tau)
    span = len(p[0]) * c.dt
    j_isi = [j for j in range(-int(span // ui) - 3, int(span // ui) + 3) if j != 0]
    v_mid = 0.5 * (c.v_lo + c.v_hi)
    v_grid = np.arange(c.v_lo - 0.1, c.v_hi + 0.1, 0.5e-3)

    ber0_v = np.zeros((n_tau, len(v_grid)))
    ber0_ref = np.zeros(n_tau)
    for k in range(4):
        main = _on_grid(p[k], c.dt, tau)
        isi = [_on_grid(p[(k - j) % 4], c.dt, tau + j * ui) for j in j_isi]
        xtc = [_on_grid(x, c.dt, tau + j * ui) for x in xts
               for j in range(-3, int(len(x) * c.dt // ui) + 2)]
        isi = [a for a in isi if np.abs(a).max() > 0]
        xtc = [a for a in xtc if np.abs(a).max() > 0]
        pdf, base = _sum_pdf([(-0.5 * a, 0.5 * a) for a in isi]      # ISI
                             + [(0.0 * a, a) for a in xtc], dv)           # crosstalk
        occ = pdf.shape[1]
        below = np.concatenate([np.zeros((n_tau, 1)), np.cumsum(pdf, axis=1)], axis=1)
        above = np.concatenate([np.cumsum(pdf[:, ::-1], axis=1)[:, ::-1],
                                np.zeros((n_tau, 1))], axis=1)

        def p_below(x):                             # P(noise < x), x per row and column
            i = np.ceil(x / dv - base[:, None] - 1e-9).astype(int)
            return np.take_along_axis(below, np.clip(i, 0, occ), axis=1)

        def p_above(x):                             # P(noise > x)
            i = np.floor(x / dv - base[:, None] + 1e-9).astype(int) + 1
            return np.take_along_axis(above, np.clip(i, 0, occ), axis=1)

        for vv, out in ((v_grid[None, :], ber0_v), (np.array([[c.vref]]), None)):
            x1 = vv - v_mid - 0.5 * main[:, None]       # a 1 errs below v
            x0 = vv - v_mid + 0.5 * main[:, None]       # a 0 errs above v
            x1 = np.broadcast_to(x1, (n_tau, vv.shape[1]))
            x0 = np.broadcast_to(x0, (n_tau, vv.shape[1]))
            b = 0.5 * p_below(x1) + 0.5 * p_above(x0)
            if out is None:
                ber0_ref += b[:, 0] / 4
            else:
                out += b / 4

    if rj_ps > 0:
        ber_v = gaussian_filter1d(ber0_v, rj_ps / step_ps, axis=0, mode="nearest", truncate=12.0)
        ber_ref = gaussian_filter1d(ber0_ref, rj_ps / step_ps, mode="nearest", truncate=12.0)
    else:
        ber_v, ber_ref = ber0_v, ber0_ref

    run = _runs(ber_ref <= ber)
    if run is None:
        width, centre = 0.0, float("nan")
    else:
        def edge(i_in, i_out):                      # where BER crosses the target
            if i_out < 0 or i_out >= n_tau:
                return tau[i_in]
            b_in, b_out = ber_ref[i_in], ber_ref[i_out]
            if b_in > 1e-30:                        # a Gaussian tail: log BER near linear
                f = math.log(ber / b_in) / math.log(b_out / b_in)
            else:                                   # a step (no RJ)
                f = (ber - b_in) / (b_out - b_in)
            return tau[i_in] + f * (tau[i_out] - tau[i_in])

        left, right = edge(run[0], run[0] - 1), edge(run[1], run[1] + 1)
        width, centre = min(right - left, ui), 0.5 * (left + right)
    ok = ber_v <= ber                               # longest v run at each tau
    cur = np.zeros(n_tau, dtype=int)
    longest = np.zeros(n_tau, dtype=int)
    for col in ok.T:
        cur = np.where(col, cur + 1, 0)
        longest = np.maximum(longest, cur)
    r = int(np.argmax(longest))
    height = max(longest[r] - 1, 0) * (v_grid[1] - v_grid[0])
    t_best = float(tau[r]) if longest[r] > 0 else float("nan")
    return dict(width_ui=float(width / ui), height_mv=float(height * 1e3),
                centre_ps=float(centre), height_at_ps=float(t_best), rj_ps=float(rj_ps),
                ber=float(ber), ffe=int(ffe), aggressors=bool(xts), tau_ps=tau,
                ber_vref=ber_ref,
                note=(f"estimate: linear superposition of the ffe-0 pulses, independent bits, "
                      f"RJ {rj_ps} ps rms Gaussian on the sampling instant, BER {ber:g} at "
                      f"vref {c.vref} V"))
