#!/usr/bin/env python3
"""Gigdq channel: the scikit-rf reference and its generated SPICE view (channel/chan3.spice).

The write-data channel, controller pad to DRAM ball, three coupled lines (aggressor 1, victim,
aggressor 2), every block a 6-port in the order (near a1, v, a2, far a1, v, a2):

    pad+ESD -- package trace -- board stripline 10 cm -- DIMM connector -- DIMM trace -+- DIMM
    250 fF      coupled          coupled, homogeneous     L-C-L per pin     coupled    |  trace -- pad+ESD
                microstrip       (NEXT, little FEXT)      coupled pins      microstrip stub  250 fF

Per-unit-length model of every trace (multiconductor telegrapher equations):
    Z(f) = diag(Rdc + Rs (1 + j) sqrt(f)) + j w L          skin: R = Rdc + Rs sqrt(f), and its
                                                             causal partner, the internal reactance
    Y(f) = j w [Cg eps(f)/eps_r] + j w Cm                   dielectric on the capacitance to the
                                                             planes: Djordjevic-Sarkar eps(f), so
                                                             that G = w Cg tan d at f_ref, causally
The reference is the exact (distributed) solution: each trace's chain matrix is
    [[cosh(Gl), sinh(Gl) G^-1 Z], [Y G^-1 sinh(Gl), Z^-1 cosh(Gl) Z]],  G = sqrt(Z Y),
turned into S (50 ohm) and cascaded with scikit-rf.

The SPICE view is an RLGC ladder of the same per-unit-length values: sections of at most
SECTION_PS of delay, coupled inductors (K) and mutual capacitors, the skin term as a few
parallel R-L branches in series and the dielectric as a few R-C branches to ground, both
fitted (non-negative least squares on fixed log-spaced poles) to the reference's Z and Y.
LTRA stalls and TXL/CPL have no valid ac in ngspice, hence the ladder.

    python3 channel/fit_channel.py     # writes channel/chan3.spice (committed) and the
                                       # reference as build/channel/chan3_reference.s6p
"""
import os
import sys

import numpy as np
import skrf as rf
from scipy.optimize import brentq, minimize, nnls

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BUILD = os.path.join(ROOT, "build", "channel")
C0 = 299792458.0

# ---------------------------------------------------------------------------------------------
# Physical values and their reasons (per unit length in SI per metre)
# ---------------------------------------------------------------------------------------------
Z_REF = 50.0          # ohm: S-parameter reference of the specification
F_REF = 1.0e9         # Hz: the loss is specified at 1.0 GHz (the 2 Gb/s Nyquist frequency)
S21_TARGET_DB = -6.0  # dB at F_REF, victim, all ports 50 ohm
C_PAD = 250e-15       # F: pad + ESD at each end (controller and DRAM), from the specification
DS_BAND = (1e3, 1e12)  # Hz: Djordjevic-Sarkar pole band, wide beyond every frequency used here

# Traces. z0 and er give L and C of an isolated line (L = z0 sqrt(er)/c, C = sqrt(er)/(z0 c));
# kl = Lm/L and kc = Cm/C of adjacent lines, kl2/kc2 of the two outer lines (twice the pitch).
TRACES = {
    # Package substrate trace: fine line (25 um wide, 15 um copper: Rdc = rho/A ~ 45 ohm/m),
    # about 12 mm from die bump to ball; microstrip-like build-up, so kl > kc (gives FEXT).
    "pkg": dict(length=12e-3, z0=45.0, er=3.4, tand=0.020, rdc=45.0, rs=5.0e-3,
                kl=0.10, kc=0.06, kl2=0.02, kc2=0.01),
    # Board stripline, 10 cm, FR-4 class laminate (er 4.0, tan d 0.02), 3.5 mil trace in
    # 0.5 oz copper (Rdc ~ 27 ohm/m); Rs is tuned so that the whole channel loses 6.0 dB at
    # 1 GHz (see tune_rs: it stands for a narrow, rough-foil trace of a dense DIMM-down board).
    # Stripline is homogeneous: kl = kc, so forward crosstalk cancels and NEXT dominates.
    "board": dict(length=100e-3, z0=45.0, er=4.0, tand=0.020, rdc=27.0, rs=None,
                  kl=0.05, kc=0.05, kl2=0.01, kc2=0.01),
    # DIMM trace: outer-layer microstrip from the edge finger to the DRAM ball, 20 mm through,
    # er_eff 3.2; the stub (below) branches off 12 mm from the connector.
    "dimm_a": dict(length=12e-3, z0=45.0, er=3.2, tand=0.020, rdc=20.0, rs=4.0e-3,
                   kl=0.08, kc=0.04, kl2=0.015, kc2=0.008),
    "dimm_b": dict(length=8e-3, z0=45.0, er=3.2, tand=0.020, rdc=20.0, rs=4.0e-3,
                   kl=0.08, kc=0.04, kl2=0.015, kc2=0.008),
    # The stub: 4 mm open branch (via stub and the unpopulated second-rank footprint),
    # one per line, not coupled; quarter-wave resonance near 12 GHz, out of the 3 GHz band.
    "stub": dict(length=4e-3, z0=50.0, er=3.2, tand=0.020, rdc=20.0, rs=4.0e-3,
                 kl=0.0, kc=0.0, kl2=0.0, kc2=0.0),
}
# DIMM connector (edge finger, contact spring, board pad) per pin: L-C-L. 0.8 nH and 0.45 pF is
# a typical 288-pin DDR4 socket contact (about 50 ohm, 30 ps); adjacent pins couple by k = 0.06
# of their inductance and 0.03 pF of capacitance (a ground pin between DQ pins is not assumed).
CONN = dict(l=0.8e-9, c=0.45e-12, kl=0.06, kl2=0.01, cm=0.03e-12, cm2=0.005e-12)

# SPICE view: section delay, fit bands and pole counts.
SECTION_PS = 13.0     # ps: ladder cut-off 1/(pi td) ~ 24 GHz; 15 ps left the pulse at 1.9 %
LOSS_EVERY = 4        # sections per loss lump (Rdc, skin, dielectric branches), 52 ps: the
                      # lumps are 2/3 of the matrix, and a lump every 4 costs less accuracy
                      # than longer sections (13 ps/4: 0.21 dB, 1.6 %; 15 ps/3: 0.19 dB, 1.9 %)
SKIN_POLES = np.logspace(7.3, 9.7, 5)   # Hz, start of the R-L branch corners (then optimised)
DIEL_POLES = np.logspace(8.0, 10.0, 3)  # Hz, start of the R-C branch corners (then optimised)
SKIN_IM_WEIGHT = 0.1  # the internal reactance matters less than the resistance (see fit_skin)
FIT_BAND = (10e6, 6e9)            # Hz: skin fit band (the 2 Gb/s pulse has little above 6 GHz)
DIEL_BAND = (100e6, 10e9)         # Hz: dielectric fit band (its loss is small below 100 MHz)


# ---------------------------------------------------------------------------------------------
# Per-unit-length matrices
# ---------------------------------------------------------------------------------------------
def lc_matrices(t):
    """Inductance matrix and Maxwell capacitance matrix (3x3) of a trace."""
    ls = t["z0"] * np.sqrt(t["er"]) / C0
    cs = np.sqrt(t["er"]) / (t["z0"] * C0)
    lm = np.array([[1, t["kl"], t["kl2"]], [t["kl"], 1, t["kl"]], [t["kl2"], t["kl"], 1]]) * ls
    cmut = np.array([[0, t["kc"], t["kc2"]], [t["kc"], 0, t["kc"]], [t["kc2"], t["kc"], 0]]) * cs
    cg = cs - cmut.sum(axis=1)            # capacitance of each line to the planes
    return lm, cg, cmut


def ds_eps(f, er, tand):
    """Djordjevic-Sarkar permittivity, eps' = er and eps''/eps' = tand at F_REF."""
    w1, w2 = 2 * np.pi * DS_BAND[0], 2 * np.pi * DS_BAND[1]
    F = lambda w: np.log10((w2 + 1j * w) / (w1 + 1j * w))
    fr = F(2 * np.pi * F_REF)
    k = -tand * er / fr.imag
    einf = er - k * fr.real
    return einf + k * F(2 * np.pi * np.asarray(f))


def z_skin(f, t):
    return t["rdc"] + t["rs"] * (1 + 1j) * np.sqrt(f)


def zy_per_length(f, t, n=3):
    """Z and Y per metre at every frequency: arrays (nf, n, n)."""
    lm, cg, cmut = lc_matrices(t)
    lm, cg, cmut = lm[:n, :n], cg[:n], cmut[:n, :n]
    if n == 1:
        cg = np.array([np.sqrt(t["er"]) / (t["z0"] * C0)])
    w = 2 * np.pi * f
    eps = ds_eps(f, t["er"], t["tand"]) / t["er"]
    zs = z_skin(f, t)
    Z = np.einsum("f,ij->fij", zs, np.eye(n)) + np.einsum("f,ij->fij", 1j * w, lm)
    cmax = np.diag(cmut.sum(axis=1)) - cmut          # Maxwell form of the mutual part
    Y = np.einsum("f,ij->fij", 1j * w * eps, np.diag(cg)) + np.einsum("f,ij->fij", 1j * w, cmax)
    return Z, Y


# ---------------------------------------------------------------------------------------------
# Exact chain (ABCD) matrices and their S-parameters
# ---------------------------------------------------------------------------------------------
def abcd_line(f, t, n=3):
    Z, Y = zy_per_length(f, t, n)
    ln = t["length"]
    out = np.zeros((len(f), 2 * n, 2 * n), complex)
    for i in range(len(f)):
        lam, T = np.linalg.eig(Z[i] @ Y[i])
        g = np.sqrt(lam)
        g = np.where(g.real < 0, -g, g)
        Ti = np.linalg.inv(T)
        ch = T @ np.diag(np.cosh(g * ln)) @ Ti
        shg = T @ np.diag(np.sinh(g * ln) / g) @ Ti      # sinh(G l) G^-1
        out[i, :n, :n] = ch
        out[i, :n, n:] = shg @ Z[i]
        out[i, n:, :n] = Y[i] @ shg
        out[i, n:, n:] = np.linalg.solve(Z[i], ch @ Z[i])
    return out


def abcd_series(zmat):
    n = zmat.shape[-1]
    a = np.zeros((zmat.shape[0], 2 * n, 2 * n), complex)
    a[:, :n, :n] = a[:, n:, n:] = np.eye(n)
    a[:, :n, n:] = zmat
    return a


def abcd_shunt(ymat):
    n = ymat.shape[-1]
    a = np.zeros((ymat.shape[0], 2 * n, 2 * n), complex)
    a[:, :n, :n] = a[:, n:, n:] = np.eye(n)
    a[:, n:, :n] = ymat
    return a


def abcd_to_s(a, z0=Z_REF):
    """2N-port S (ports 0..N-1 near, N..2N-1 far) of a chain matrix."""
    n = a.shape[-1] // 2
    I = np.eye(n)
    P = np.block([[I, z0 * I], [I, -z0 * I]])      # (a1, b1) from (V1, I1), times 2 sqrt(z0)
    Q = np.block([[I, -z0 * I], [I, z0 * I]])      # (a2, b2) from (V2, I2 out)
    U = P @ a
    A = np.concatenate([U[:, :n], np.broadcast_to(Q[:n], U[:, :n].shape)], axis=1)
    B = np.concatenate([U[:, n:], np.broadcast_to(Q[n:], U[:, n:].shape)], axis=1)
    return np.linalg.solve(A.transpose(0, 2, 1), B.transpose(0, 2, 1)).transpose(0, 2, 1)


def network(f, a, name):
    return rf.Network(frequency=rf.Frequency.from_f(f, unit="Hz"), s=abcd_to_s(a), z0=Z_REF,
                      name=name)


def reference(f, traces=TRACES):
    """The channel as a scikit-rf 6-port (na1, nv, na2, fa1, fv, fa2)."""
    w = 2 * np.pi * f
    nf = len(f)
    pad = network(f, abcd_shunt(np.einsum("f,ij->fij", 1j * w * C_PAD, np.eye(3))), "pad")
    lm = CONN["l"] * np.array([[1, CONN["kl"], CONN["kl2"]], [CONN["kl"], 1, CONN["kl"]],
                               [CONN["kl2"], CONN["kl"], 1]])
    cm = np.array([[0, CONN["cm"], CONN["cm2"]], [CONN["cm"], 0, CONN["cm"]],
                   [CONN["cm2"], CONN["cm"], 0]])
    # CONN["c"] is each pin's capacitance to ground; the mutual part adds in Maxwell form.
    cmax = np.eye(3) * CONN["c"] + np.diag(cm.sum(axis=1)) - cm
    lser = network(f, abcd_series(np.einsum("f,ij->fij", 1j * w, lm)), "conn_l")
    csh = network(f, abcd_shunt(np.einsum("f,ij->fij", 1j * w, cmax)), "conn_c")
    stub_a = abcd_line(f, traces["stub"], n=1)
    ystub = stub_a[:, 1, 0] / stub_a[:, 0, 0]          # open stub: Y_in = C/A
    stub = network(f, abcd_shunt(np.einsum("f,ij->fij", ystub, np.eye(3))), "stub")
    parts = [pad, network(f, abcd_line(f, traces["pkg"]), "pkg"),
             network(f, abcd_line(f, traces["board"]), "board"), lser, csh, lser,
             network(f, abcd_line(f, traces["dimm_a"]), "dimm_a"), stub,
             network(f, abcd_line(f, traces["dimm_b"]), "dimm_b"), pad]
    ntw = parts[0]
    for p in parts[1:]:
        ntw = rf.network.cascade(ntw, p)
    ntw.name = "chan3"
    assert nf == len(ntw.f)
    return ntw


def s21_db(ntw):
    return 20 * np.log10(np.abs(ntw.s[:, 4, 1]))


def tune_rs():
    """Board Rs that puts the victim |S21| at 1.0 GHz on S21_TARGET_DB."""
    f = np.array([F_REF])

    def miss(rs):
        t = dict(TRACES)
        t["board"] = dict(TRACES["board"], rs=rs)
        return s21_db(reference(f, t))[0] - S21_TARGET_DB
    return brentq(miss, 1e-4, 0.1, xtol=1e-8)


# ---------------------------------------------------------------------------------------------
# Branch fits for the SPICE view
# ---------------------------------------------------------------------------------------------
def _skin_lsq(t, poles_hz, f):
    target = t["rs"] * (1 + 1j) * np.sqrt(f)
    wk = 2 * np.pi * np.asarray(poles_hz)
    basis = (1j * 2 * np.pi * f[:, None]) / (wk[None, :] + 1j * 2 * np.pi * f[:, None])
    # weight: the lossy part of the series impedance (Rdc + skin), whose miss shows in S21
    # The real part sets the loss; the imaginary part (internal inductance, a few % of the
    # external one) only nudges delay and impedance, so it is weighted down.
    wt = 1 / np.abs(t["rdc"] + target)
    A = np.vstack([(basis * wt[:, None]).real, SKIN_IM_WEIGHT * (basis * wt[:, None]).imag])
    b = np.concatenate([(target * wt).real, SKIN_IM_WEIGHT * (target * wt).imag])
    r, _ = nnls(A, b)
    fit = basis @ r
    err = np.max(np.abs(fit.real - target.real) * wt) + \
        SKIN_IM_WEIGHT * np.max(np.abs(fit.imag - target.imag) * wt)
    return r, r / wk, err


def fit_skin(t):
    """Rs (1+j) sqrt(f) ~ sum_k r_k jw/(w_k + jw): a series chain of (r_k || r_k/w_k).

    The corner frequencies w_k start log-spaced over the band and move (Nelder-Mead on their
    logarithms) to the least worst-case error of the series impedance per metre."""
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)
    x0 = np.log10(SKIN_POLES)
    res = minimize(lambda x: _skin_lsq(t, 10 ** x, f)[2], x0, method="Nelder-Mead",
                   options=dict(xatol=1e-3, fatol=1e-6, maxiter=4000))
    return _skin_lsq(t, 10 ** np.sort(res.x), f)


def _diel_lsq(t, poles_hz, f):
    target = ds_eps(f, t["er"], t["tand"]) / t["er"]
    tau = 1 / (2 * np.pi * np.asarray(poles_hz))
    basis = np.hstack([np.ones((len(f), 1)), 1 / (1 + 1j * 2 * np.pi * f[:, None] * tau[None, :])])
    # weight the imaginary part up: it is the loss, 50x smaller than the real part
    A = np.vstack([basis.real, 20 * basis.imag])
    b = np.concatenate([target.real, 20 * target.imag])
    c, _ = nnls(A, b)
    fit = basis @ c
    err_re = np.max(np.abs(fit.real - target.real) / target.real)
    err_tand = np.max(np.abs(-fit.imag / fit.real + target.imag / target.real)) / t["tand"]
    return c[0], c[1:], tau, err_re, err_tand


def fit_diel(t):
    """eps(f)/er ~ c_inf + sum_k c_k/(1 + jw tau_k): C_inf plus series R-C branches to ground,
    the corners moved like the skin corners, to the least worst-case tan d error."""
    f = np.logspace(np.log10(DIEL_BAND[0]), np.log10(DIEL_BAND[1]), 300)
    x0 = np.log10(DIEL_POLES)
    res = minimize(lambda x: _diel_lsq(t, 10 ** x, f)[4] + 10 * _diel_lsq(t, 10 ** x, f)[3],
                   x0, method="Nelder-Mead", options=dict(xatol=1e-3, fatol=1e-6, maxiter=4000))
    return _diel_lsq(t, 10 ** np.sort(res.x), f)


# ---------------------------------------------------------------------------------------------
# SPICE writer
# ---------------------------------------------------------------------------------------------
def fmt(x):
    return f"{x:.6g}"


class Deck:
    def __init__(self):
        self.lines = []
        self.count = 0
        self.nodes = 0

    def el(self, line):
        self.lines.append(line)
        self.count += 1


def write_trace(d, name, t, nin, nout, skin, diel):
    """One coupled trace as a ladder from nodes nin[] to nout[].

    LC sections of at most SECTION_PS; the loss (Rdc, skin branches, dielectric branches) is
    lumped once every LOSS_EVERY sections with the weight of the sections it stands for."""
    n = len(nin)
    lm, cg, cmut = lc_matrices(t)
    if n == 1:
        lm = lm[:1, :1]
        cg = np.array([np.sqrt(t["er"]) / (t["z0"] * C0)])
        cmut = np.zeros((1, 1))
    delay = t["length"] * np.sqrt(t["er"]) / C0
    ns = max(1, int(np.ceil(delay / (SECTION_PS * 1e-12))))
    dz = t["length"] / ns
    r_k, l_k, _ = skin
    live = [(rk, lk) for rk, lk in zip(r_k, l_k) if rk > 0]
    c_inf, c_k, tau, _, _ = diel
    # loss groups: consecutive runs of LOSS_EVERY sections, the lump in the middle one
    groups = [list(range(i, min(i + LOSS_EVERY, ns))) for i in range(0, ns, LOSS_EVERY)]
    lump = {g[len(g) // 2]: len(g) for g in groups}
    d.lines.append(f"* {name}: {t['length']*1e3:g} mm, {ns} sections of {dz*1e3:.3g} mm "
                   f"({delay/ns*1e12:.3g} ps), loss lumped every {LOSS_EVERY}")
    nodes = [[f"{name}_{j}_{i}" for i in range(ns + 1)] for j in range(n)]
    for j in range(n):
        nodes[j][0], nodes[j][ns] = nin[j], nout[j]

    def shunt(i, w, wl):
        """Capacitance of weight w (sections) at node i, dielectric branches of weight wl."""
        for j in range(n):
            nd = nodes[j][i]
            d.el(f"C{name}g{j}_{i} {nd} 0 {fmt(cg[j] * dz * w * c_inf)}")
            if wl:
                cgj = cg[j] * dz * wl
                for k, (ck, tk) in enumerate(zip(c_k, tau)):
                    if ck <= 0:
                        continue
                    d.el(f"C{name}d{j}_{i}_{k} {nd} {name}_d{j}_{i}_{k} {fmt(cgj * ck)}")
                    d.el(f"R{name}d{j}_{i}_{k} {name}_d{j}_{i}_{k} 0 {fmt(tk / (cgj * ck))}")
            for jj in range(j + 1, n):
                if cmut[j, jj] > 0:
                    d.el(f"C{name}m{j}{jj}_{i} {nd} {nodes[jj][i]} {fmt(cmut[j, jj] * dz * w)}")

    for i in range(ns):
        # the dielectric lump sits on the node ahead of the section that carries the series lump
        shunt(i, 0.5 if i == 0 else 1.0, lump.get(i, 0))
        for j in range(n):
            a, b = nodes[j][i], nodes[j][i + 1]
            if i not in lump:
                d.el(f"L{name}{j}_{i} {a} {b} {fmt(lm[j, j] * dz)}")
                continue
            m = lump[i]
            pts = [f"{name}_s{j}_{i}_{k}" for k in range(len(live) + 1)] + [b]
            d.el(f"L{name}{j}_{i} {a} {pts[0]} {fmt(lm[j, j] * dz)}")
            d.el(f"R{name}{j}_{i} {pts[0]} {pts[1]} {fmt(t['rdc'] * dz * m)}")
            for k, (rk, lk) in enumerate(live):   # skin: chain of parallel R-L branches
                d.el(f"R{name}k{j}_{i}_{k} {pts[k + 1]} {pts[k + 2]} {fmt(rk * dz * m)}")
                d.el(f"L{name}k{j}_{i}_{k} {pts[k + 1]} {pts[k + 2]} {fmt(lk * dz * m)}")
        for j in range(n):
            for jj in range(j + 1, n):
                if lm[j, jj] > 0:
                    d.el(f"K{name}{j}{jj}_{i} L{name}{j}_{i} L{name}{jj}_{i} "
                         f"{fmt(lm[j, jj] / np.sqrt(lm[j, j] * lm[jj, jj]))}")
    shunt(ns, 0.5, 0)
    return ns


def write_spice(path, traces, rs_board, fits):
    d = Deck()
    na, fa = ["na1", "nv", "na2"], ["fa1", "fv", "fa2"]
    d.lines.append("* pads + ESD at the controller end")
    for j in range(3):
        d.el(f"Cpadn{j} {na[j]} 0 {fmt(C_PAD)}")
    nsec = {}
    b1 = [f"pb{j}" for j in range(3)]
    nsec["pkg"] = write_trace(d, "pkg", traces["pkg"], na, b1, *fits["pkg"])
    b2 = [f"bc{j}" for j in range(3)]
    nsec["board"] = write_trace(d, "board", traces["board"], b1, b2, *fits["board"])
    d.lines.append("* DIMM connector: L-C-L per pin, coupled pins")
    b3, b4 = [f"cm{j}" for j in range(3)], [f"cd{j}" for j in range(3)]
    for j in range(3):
        d.el(f"Lcona{j} {b2[j]} {b3[j]} {fmt(CONN['l'])}")
        d.el(f"Lconb{j} {b3[j]} {b4[j]} {fmt(CONN['l'])}")
        d.el(f"Ccon{j} {b3[j]} 0 {fmt(CONN['c'])}")
    for s in ("a", "b"):
        d.el(f"Kcon{s}01 Lcon{s}0 Lcon{s}1 {fmt(CONN['kl'])}")
        d.el(f"Kcon{s}12 Lcon{s}1 Lcon{s}2 {fmt(CONN['kl'])}")
        d.el(f"Kcon{s}02 Lcon{s}0 Lcon{s}2 {fmt(CONN['kl2'])}")
    d.el(f"Cconm01 {b3[0]} {b3[1]} {fmt(CONN['cm'])}")
    d.el(f"Cconm12 {b3[1]} {b3[2]} {fmt(CONN['cm'])}")
    d.el(f"Cconm02 {b3[0]} {b3[2]} {fmt(CONN['cm2'])}")
    b5 = [f"st{j}" for j in range(3)]
    nsec["dimm_a"] = write_trace(d, "dma", traces["dimm_a"], b4, b5, *fits["dimm_a"])
    for j in range(3):
        nsec["stub"] = write_trace(d, f"stb{j}", traces["stub"], [b5[j]], [f"so{j}"],
                                   *fits["stub"])
    nsec["dimm_b"] = write_trace(d, "dmb", traces["dimm_b"], b5, fa, *fits["dimm_b"])
    d.lines.append("* pads + ESD at the DRAM end")
    for j in range(3):
        d.el(f"Cpadf{j} {fa[j]} 0 {fmt(C_PAD)}")

    head = [
        "* chan3: Gigdq write-data channel, three coupled lines (aggressor 1, victim, aggressor 2)",
        "* GENERATED by channel/fit_channel.py (`python3 channel/fit_channel.py`, or `make channel-fit`);",
        "* do not edit by hand: change the values at the top of the script and regenerate. Committed",
        "* so that the lane simulates without Python.",
        "*",
        "* Path: 250 fF pad+ESD, package trace 12 mm, board stripline 10 cm, DIMM connector (L-C-L),",
        "* DIMM trace 12 mm + 8 mm with a 4 mm open stub between, 250 fF pad+ESD. Reference node 0.",
        "* RLGC ladder, sections of at most %g ps: coupled L (K) and mutual C; skin loss as a"
        % SECTION_PS,
        "* series chain of parallel R-L branches, dielectric loss as R-C branches to ground, both",
        "* fitted to R = Rdc + Rs sqrt(f) (with its internal reactance) and to a Djordjevic-Sarkar",
        "* permittivity (G = w C tan d at 1 GHz). Board Rs tuned to %.5g ohm/(m sqrt(Hz)) for" % rs_board,
        "* |S21| = %.1f dB at 1.0 GHz (50 ohm). Checked by channel/check_channel.py." % S21_TARGET_DB,
        "* Sections: " + ", ".join(f"{k} {v}" for k, v in nsec.items()) +
        f"; {d.count} elements.",
        ".subckt chan3 na1 nv na2 fa1 fv fa2",
    ]
    text = "\n".join(head + d.lines + [".ends chan3", ""])
    with open(path, "w") as fh:
        fh.write(text)
    return d.count, nsec


def main():
    os.makedirs(BUILD, exist_ok=True)
    rs = tune_rs()
    traces = dict(TRACES)
    traces["board"] = dict(TRACES["board"], rs=rs)
    fits = {}
    for k, t in traces.items():
        fits[k] = (fit_skin(t), fit_diel(t))
        print(f"fit {k}: series impedance error max {fits[k][0][2]*100:.2f} %, "
              f"eps' error {fits[k][1][3]*100:.3f} %, tan d error {fits[k][1][4]*100:.1f} %")
    count, nsec = write_spice(os.path.join(HERE, "chan3.spice"), traces, rs, fits)
    fac = np.linspace(10e6, 6e9, 600)
    ntw = reference(fac, traces)
    ntw.write_touchstone(os.path.join(BUILD, "chan3_reference"))   # for a look, not committed
    i1 = np.argmin(np.abs(fac - F_REF))
    print(f"board_rs = {rs:.6g}  (ohm/(m sqrt(Hz)))")
    print(f"reference_s21_1ghz_db = {s21_db(ntw)[i1]:.3f}")
    print(f"elements = {count}")
    print("sections = " + " ".join(f"{k}:{v}" for k, v in nsec.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
