#!/usr/bin/env python3
"""Check of the generated channel (channel/chan3.spice) against its scikit-rf reference.

    python3 channel/check_channel.py [--speed]      (run by `make channel`)

Runs plain `ngspice -b` (no kit models) in build/channel/ and checks:
  s21_1ghz_db         reference victim |S21| at 1.0 GHz, all ports 50 ohm: -6.0 +- 0.3 dB
  s21_err_db          SPICE ac S21 against the reference, max |difference| to 3 GHz: <= 0.3 dB
  next_1ghz_db        SPICE near-end crosstalk victim -> either aggressor at 1 GHz: < -25 dB
  fext_1ghz_db        SPICE far-end crosstalk victim -> either aggressor at 1 GHz: < -25 dB
  pulse_err_pct       SPICE pulse response (one 500 ps UI, 50 ps edges, 50 ohm source and
                      load) against the IFFT of the reference S21 with the same pulse, max
                      |difference| over every 5 ps sample after alignment, % of peak: <= 2 %
With --speed it also times a 100 ns transient of chan3 alone (2 ps max step, one thread) and
prints tran_100ns_s (information, not a pass/fail row: seconds depend on the machine).
Writes doc/plots/channel_loss.png. Exit status 1 on any miss.
"""
import os
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import fit_channel as fc  # noqa: E402

BUILD = os.path.join(ROOT, "build", "channel")
CHAN = os.path.join(HERE, "chan3.spice")
PLOT = os.path.join(ROOT, "doc", "plots", "channel_loss.png")

S21_TOL_DB = 0.3      # reference |S21| at 1 GHz about -6.0 dB
FIT_TOL_DB = 0.3      # SPICE against reference, to FIT_FMAX
FIT_FMAX = 3.0e9
XTALK_MAX_DB = -25.0  # NEXT and FEXT at 1 GHz
PULSE_TOL_PCT = 2.0
UI, EDGE, T0 = 500e-12, 50e-12, 1.0e-9      # pulse: 50 % width one UI, starts at T0
T_WIN, DT = 40.96e-9, 5e-12                 # IFFT window (df = 24.4 MHz) and sample step
T_CMP = 16e-9                               # compared span of the pulse response
AC_F = np.arange(1, 601) * 10e6             # 10 MHz .. 6 GHz


def ngspice(deck_name, text):
    path = os.path.join(BUILD, deck_name)
    with open(path, "w") as fh:
        fh.write(text)
    t0 = time.time()
    res = subprocess.run(["ngspice", "-b", deck_name], cwd=BUILD, capture_output=True, text=True)
    took = time.time() - t0
    with open(path[:-3] + ".log", "w") as fh:
        fh.write(res.stdout + res.stderr)
    if res.returncode != 0:
        sys.exit(f"ngspice failed on {deck_name}: see {path[:-3]}.log")
    return took


TERMS = """.include {chan}
rs src nv 50
rn1 na1 0 50
rn2 na2 0 50
rf0 fv 0 50
rf1 fa1 0 50
rf2 fa2 0 50
x1 na1 nv na2 fa1 fv fa2 chan3
"""


def run_ac():
    deck = f"""chan3 check: ac, victim driven from 50 ohm, every other port 50 ohm
{TERMS.format(chan=CHAN)}vs src 0 dc 0 ac 1
.control
set num_threads=1
ac lin {len(AC_F)} {AC_F[0]:g} {AC_F[-1]:g}
let s21 = 2*v(fv)
let next1 = 2*v(na1)
let next2 = 2*v(na2)
let fext1 = 2*v(fa1)
let fext2 = 2*v(fa2)
wrdata ac.dat real(s21) imag(s21) real(next1) imag(next1) real(next2) imag(next2) real(fext1) imag(fext1) real(fext2) imag(fext2)
.endc
.end
"""
    ngspice("ac.sp", deck)
    raw = np.loadtxt(os.path.join(BUILD, "ac.dat"))
    f = raw[:, 0]
    v = raw[:, 1::2]                     # wrdata: (scale, value) pairs
    s = v[:, 0::2] + 1j * v[:, 1::2]     # s21, next1, next2, fext1, fext2
    return f, s


def run_pulse():
    deck = f"""chan3 check: pulse response, one {UI*1e12:g} ps UI, {EDGE*1e12:g} ps edges
{TERMS.format(chan=CHAN)}vs src 0 pwl(0 0 {T0:g} 0 {T0+EDGE:g} 1 {T0+UI:g} 1 {T0+UI+EDGE:g} 0)
.control
set num_threads=1
tran 1p {T_CMP:g} 0 2p
wrdata pulse.dat v(fv)
.endc
.end
"""
    took = ngspice("pulse.sp", deck)
    raw = np.loadtxt(os.path.join(BUILD, "pulse.dat"))
    return raw[:, 0], raw[:, 1], took


def run_speed():
    """100 ns of PRBS-like data on all three lines, 50 ps edges, 2 ps max step."""
    rng = np.random.default_rng(7)
    srcs = []
    for name, node in (("vs", "src"), ("va1", "sa1"), ("va2", "sa2")):
        bits = rng.integers(0, 2, 200)
        pts = ["0 0"]
        for i, b in enumerate(bits):
            pts.append(f"{i*UI + EDGE:g} {b}")
            pts.append(f"{(i+1)*UI:g} {b}")
        srcs.append(f"{name} {node} 0 pwl({' '.join(pts)})")
    deck = f"""chan3 speed: 100 ns transient, three lines driven, 2 ps max step
{TERMS.format(chan=CHAN).replace('rn1 na1 0 50', 'rn1 sa1 na1 50').replace('rn2 na2 0 50', 'rn2 sa2 na2 50')}{chr(10).join(srcs)}
.control
set num_threads=1
tran 1p 100n 0 2p
meas tran vfv_max max v(fv)
.endc
.end
"""
    return ngspice("speed.sp", deck)


def reference_pulse(ntw):
    """v(fv) = S21 * Vs / 2 (50 ohm source and load), Vs the trapezoid pulse, by inverse FFT."""
    f = ntw.f.copy()
    f[0] = 0.0
    # trapezoid = rect(UI) * box(EDGE)/EDGE, centred at T0 + (UI + EDGE)/2
    p = UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * (T0 + (UI + EDGE) / 2))
    v = ntw.s[:, 4, 1] * p / 2
    v[0] = v[0].real
    n = int(round(T_WIN / DT))
    y = np.fft.irfft(v, n) / DT
    return np.arange(n) * DT, y


def align(t_ref, y_ref, t_sp, y_sp):
    """Best time shift of the SPICE waveform onto the reference, to 0.1 ps."""
    tc = t_ref[t_ref <= T_CMP - 100e-12]
    yr = y_ref[: len(tc)]
    best = None
    for sh in np.arange(-60e-12, 60e-12, 0.1e-12):
        ys = np.interp(tc + sh, t_sp, y_sp)
        e = np.max(np.abs(ys - yr))
        if best is None or e < best[0]:
            best = (e, sh)
    return best[1], best[0]


def plot(fac, ref, f_sp, s_sp):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    db = lambda x: 20 * np.log10(np.abs(x))
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    g = fac / 1e9
    ax.plot(g, db(ref.s[:, 4, 1]), "k", lw=2, label="|S21| reference")
    ax.plot(g, db(np.maximum(np.abs(ref.s[:, 0, 1]), np.abs(ref.s[:, 2, 1]))), "b", lw=2,
            label="NEXT reference")
    ax.plot(g, db(np.maximum(np.abs(ref.s[:, 3, 1]), np.abs(ref.s[:, 5, 1]))), "g", lw=2,
            label="FEXT reference")
    gs = f_sp / 1e9
    ax.plot(gs, db(s_sp[:, 0]), "--", color="orange", lw=1.2, label="SPICE ladder (chan3)")
    ax.plot(gs, db(np.maximum(np.abs(s_sp[:, 1]), np.abs(s_sp[:, 2]))), "--", color="orange", lw=1.2)
    ax.plot(gs, db(np.maximum(np.abs(s_sp[:, 3]), np.abs(s_sp[:, 4]))), "--", color="orange", lw=1.2)
    ax.axvline(1.0, color="grey", lw=0.6)
    ax.axhline(-25, color="red", lw=0.6, ls=":")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB (50 ohm)")
    ax.set_title("chan3: victim loss and crosstalk to either aggressor", fontsize=10)
    ax.set_xlim(0, g[-1])
    ax.set_ylim(-70, 2)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    os.makedirs(os.path.dirname(PLOT), exist_ok=True)
    fig.savefig(PLOT)
    plt.close(fig)


def main():
    os.makedirs(BUILD, exist_ok=True)
    rs = fc.tune_rs()
    traces = dict(fc.TRACES)
    traces["board"] = dict(fc.TRACES["board"], rs=rs)
    results = []

    def row(name, value, ok):
        print(f"{name} = {value:.4g}")
        results.append((name, ok))

    # reference at the ac points and on the IFFT grid
    ref_ac = fc.reference(AC_F, traces)
    nfft = int(round(T_WIN / DT))
    fgrid = np.arange(nfft // 2 + 1) / T_WIN
    fgrid[0] = 1e3
    ref_fft = fc.reference(fgrid, traces)

    i1 = int(np.argmin(np.abs(AC_F - 1e9)))
    s21_ref = 20 * np.log10(abs(ref_ac.s[i1, 4, 1]))
    row("s21_1ghz_db", s21_ref, abs(s21_ref - fc.S21_TARGET_DB) <= S21_TOL_DB)

    f_sp, s_sp = run_ac()
    assert np.allclose(f_sp, AC_F, rtol=1e-6)
    band = AC_F <= FIT_FMAX
    db = lambda x: 20 * np.log10(np.abs(x))
    print(f"spice_s21_1ghz_db = {db(s_sp[i1, 0]):.4g}")
    err = np.max(np.abs(db(s_sp[band, 0]) - db(ref_ac.s[band, 4, 1])))
    row("s21_err_db", err, err <= FIT_TOL_DB)
    nxt = max(db(s_sp[i1, 1]), db(s_sp[i1, 2]))
    fxt = max(db(s_sp[i1, 3]), db(s_sp[i1, 4]))
    print(f"reference_next_1ghz_db = {max(db(ref_ac.s[i1, 0, 1]), db(ref_ac.s[i1, 2, 1])):.4g}")
    print(f"reference_fext_1ghz_db = {max(db(ref_ac.s[i1, 3, 1]), db(ref_ac.s[i1, 5, 1])):.4g}")
    row("next_1ghz_db", nxt, nxt < XTALK_MAX_DB)
    row("fext_1ghz_db", fxt, fxt < XTALK_MAX_DB)

    t_ref, y_ref = reference_pulse(ref_fft)
    t_sp, y_sp, took = run_pulse()
    shift, emax = align(t_ref, y_ref, t_sp, y_sp)
    peak = np.max(y_ref)
    print(f"pulse_peak_mv = {peak*1e3:.4g}")
    print(f"pulse_delay_ps = {(t_ref[np.argmax(y_ref)] - T0 - (UI + EDGE) / 2)*1e12:.4g}")
    print(f"pulse_shift_ps = {shift*1e12:.3g}")
    row("pulse_err_pct", 100 * emax / peak, 100 * emax / peak <= PULSE_TOL_PCT)
    print(f"tran_16ns_s = {took:.3g}")
    with open(CHAN) as fh:
        count = sum(1 for ln in fh if ln[:1].isalpha() and not ln.startswith("."))
    print(f"elements = {count}")
    if "--speed" in sys.argv:
        print(f"tran_100ns_s = {run_speed():.3g}")
    plot(AC_F, ref_ac, f_sp, s_sp)
    npass = sum(ok for _, ok in results)
    nfail = len(results) - npass
    for name, ok in results:
        if not ok:
            print(f"MISS {name}")
    print(f"channel check: {npass} passed, {nfail} failed")
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())
