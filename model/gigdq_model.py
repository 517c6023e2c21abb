"""Gigdq model at one corner, from the measurement record (briefs/interfaces.md).

    rec -> Corner.load
    ZQ      zq_cmp          divider of the slices' chords against RZQ or the PU replica, offset, swap
    QEC/DCD ui_widths_ps    UI widths from measured rise and fall edges (F8), trims, skews
            psdl_count      fine stages a pulse outlasts after the coarse pre-shrink
    eyes    pulse_ffe       FFE pulse from the ffe-0 pulses (linear driver)
            pattern_eye     superposition over the lane's PRBS7 bits, the lane's fold
            stat_eye        ISI and crosstalk PDFs, Gaussian RJ, width and height at a BER
            pick_ffe        the code with the largest pattern-eye height x width
"""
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
N_ZQ, N_TRIM, N_DCD, N_FFE = 32, 64, 16, 8
PSDL_STAGES = 64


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


class Corner:
    """The measurement record of one corner, checked, as arrays.

    replica_offset_ps: width added to a pulse by replica A and by replica B ahead of the psdl
    (F3's replica offset; the record carries none, so it defaults to 0 and tests set it)."""

    def __init__(self, rec, replica_offset_ps=(0.0, 0.0)):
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

        self.pu_chord = _arr(rec, "slice.pu_chord_ohm", (N_ZQ,))
        self.pd_chord = _arr(rec, "slice.pd_chord_ohm", (N_ZQ,))
        for name, r in (("pu", self.pu_chord), ("pd", self.pd_chord)):
            if (r <= 0).any():
                raise ModelInputError(f"'slice.{name}_chord_ohm' holds a resistance <= 0")
        self.zq_offset_mv = _num(rec, "zq_cmp.offset_mv")
        self.rzq = _num(rec, "zq_cmp.rzq_ohm", positive=True)

        self.trim_ps = _arr(rec, "trim.delay_ps", (N_TRIM,))
        if abs(self.trim_ps[0]) > 1e-9:
            raise ModelInputError(f"'trim.delay_ps[0]' must be 0, is {self.trim_ps[0]}")

        self.edges = {}
        for path in ("main", "replica"):
            self.edges[path] = {
                +1: (_arr(rec, f"edges.{path}.rise_ps", (4, N_DCD)),
                     _arr(rec, f"edges.{path}.fall_ps", (4, N_DCD))),
            }
            rise, fall = self.edges[path][+1]
            self.edges[path][-1] = (fall, rise)     # a one-cold pulse opens on a fall
        self.replica_source = _get(rec, "edges.replica_source")
        if not isinstance(self.replica_source, str):
            raise ModelInputError("'edges.replica_source' is not text")

        self.stage_ps = _num(rec, "psdl.stage_ps", positive=True)
        self.tap_ps = _num(rec, "psdl.tap_ps", positive=True)
        self.psdl_source = _get(rec, "psdl.source")
        if not isinstance(self.psdl_source, str):
            raise ModelInputError("'psdl.source' is not text")
        self.replica_offset_ps = {"A": float(replica_offset_ps[0]),
                                  "B": float(replica_offset_ps[1])}

        self.dt = _num(rec, "pulse.dt_ps", positive=True)
        self.ui = _num(rec, "pulse.ui_ps", positive=True)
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
    def load(cls, path_or_dict, replica_offset_ps=(0.0, 0.0)):
        if isinstance(path_or_dict, dict):
            return cls(path_or_dict, replica_offset_ps)
        try:
            with open(path_or_dict) as f:
                rec = json.load(f)
        except OSError as e:
            raise ModelInputError(f"cannot read record {path_or_dict}: {e}") from None
        except ValueError as e:
            raise ModelInputError(f"record {path_or_dict} is not valid JSON: {e}") from None
        return cls(rec, replica_offset_ps)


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
    ref = VDDQ/2 (the divider, ideal; its error is in the measured offset). The comparator reads
    its first input above its second when their difference exceeds offset_mv; swap = 1 exchanges
    the inputs:
      cmp = (v(zq) - ref > offset)     swap = 0
      cmp = (ref - v(zq) > offset)     swap = 1
    """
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
    diff = v_zq - c.vddq / 2 if swap == 0 else c.vddq / 2 - v_zq
    return int(diff * 1e3 > c.zq_offset_mv)


# ---------------------------------------------------------------- QEC and DCD
def ui_widths_ps(c, trims, dcd, skew_ps, path="replica", pol=+1):
    """Width of a one-hot (pol +1) or one-cold (pol -1) pulse in each UI k through a path at
    dcd code d, from the measured edges, never from superposition (F8):
      width_hot(k)  = UI + [s_k+1 + trim(t_k+1) + fall[k+1][d]] - [s_k + trim(t_k) + rise[k][d]]
      width_cold(k) = UI + [s_k+1 + trim(t_k+1) + rise[k+1][d]] - [s_k + trim(t_k) + fall[k][d]]
    indices mod 4; trims 0..63 per phase, skew_ps added to each phase c'_k."""
    if path not in c.edges:
        raise ValueError(f"path must be 'main' or 'replica', is {path!r}")
    if pol not in (1, -1):
        raise ValueError(f"pol must be +1 or -1, is {pol!r}")
    if len(trims) != 4 or len(skew_ps) != 4:
        raise ValueError("trims and skew_ps hold one value a phase (4)")
    t = [_check_code(f"trims[{k}]", trims[k], N_TRIM) for k in range(4)]
    d = _check_code("dcd", dcd, N_DCD)
    s = [float(x) for x in skew_ps]
    if not all(math.isfinite(x) for x in s):
        raise ValueError(f"skew_ps must be finite: {skew_ps!r}")
    opens, closes = c.edges[path][pol]
    launch = [s[k] + c.trim_ps[t[k]] for k in range(4)]
    return [float(c.ui + launch[(k + 1) % 4] + closes[(k + 1) % 4][d] - launch[k] - opens[k][d])
            for k in range(4)]


def ui_widths_1010_ps(c, trims, dcd, skew_ps):
    """The four UIs of a repeating 1010 at the pad (main path): bits 0 and 2 are one-hot
    windows, bits 1 and 3 one-cold."""
    hot = ui_widths_ps(c, trims, dcd, skew_ps, path="main", pol=+1)
    cold = ui_widths_ps(c, trims, dcd, skew_ps, path="main", pol=-1)
    return [hot[0], cold[1], hot[2], cold[3]]


def psdl_count(c, width_ps, tap, pol=+1, replica="A"):
    """Fine stages a pulse outlasts: after the coarse pre-shrink of tap x tap_ps, the pulse left
    is w = width + offset(replica) - tap tap_ps; stage n passes it on while w - n stage_ps > 0, so
      count = clip(ceil(w / stage_ps) - 1, 0, 64).
    stage_ps and tap_ps are the record's (psdl.source says where they come from). pol selects the
    psdl's inverter for a one-cold pulse; the record has no polarity difference of its own, so
    pol changes nothing but is checked."""
    if pol not in (1, -1):
        raise ValueError(f"pol must be +1 or -1, is {pol!r}")
    if replica not in c.replica_offset_ps:
        raise ValueError(f"replica must be 'A' or 'B', is {replica!r}")
    tap = _check_code("tap", tap, 32)
    width_ps = float(width_ps)
    if not math.isfinite(width_ps):
        raise ValueError(f"width_ps must be finite, is {width_ps}")
    w = width_ps + c.replica_offset_ps[replica] - tap * c.tap_ps
    if w <= 0:
        return 0
    return int(min(PSDL_STAGES, max(0, math.ceil(w / c.stage_ps - 1e-9) - 1)))


def psdl_note(c):
    return (f"psdl stage {c.stage_ps} ps, tap {c.tap_ps} ps, 64 stages, "
            f"from: {c.psdl_source}")
