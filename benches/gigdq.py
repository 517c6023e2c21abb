#!/usr/bin/env python3
# The lane's command benches: zq, ffe, latency, lane, model, model_check.
#   signoff: command = "python3 benches/gigdq.py BENCH" (SIGNOFF_* from signoff)
#   by hand: python3 benches/gigdq.py BENCH --corner tt   (build/gigdq/BENCH/CORNER, xschem netlists)
# Order inside a run (architecture, lane bench as a command bench; F12):
#   1 slice curves, zq_cmp offset      transistors
#   2 ZQ training                      logic in Icarus against the model
#   3 pulses, crosstalk, trim, edges   transistors at the trained ZQ codes
#   4 FFE pick                         model's pattern eye at the trained ZQ codes
#   5 QEC and DCD training             logic in Icarus against the model; ffe written to its register
#   6 the bench's own deck             transistors at every code found
# No cache: every run simulates what its figures need.
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NG = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice"
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")

CORNERS = {  # by hand only; under signoff the header comes from $SIGNOFF_HEADER
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.2, 27),
    "ss_hot": ("mos_ss", "res_wcs", "cap_wcs", 1.14, 125),
    "ff_cold": ("mos_ff", "res_bcs", "cap_bcs", 1.26, -40),
}
RESET = {"zq_pu": 16, "zq_pd": 16, "dly": 18, "dcd": 8, "ffe": 0,
         "t0": 0, "t1": 0, "t2": 0, "t3": 0}


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self, bench, corner=None):
        self.bench = bench
        if os.environ.get("SIGNOFF_HEADER") and corner is None:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.dir = os.environ["SIGNOFF_DIR"]
            self.header = open(os.environ["SIGNOFF_HEADER"]).read()
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vddq = float(os.environ.get("SIGNOFF_VDDQ", self.vdd))
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        else:
            self.name = corner or "tt"
            mos, res, cap, vdd, temp = CORNERS[self.name]
            self.dir = os.path.join(ROOT, "build", "gigdq", bench, self.name)
            os.makedirs(self.dir, exist_ok=True)
            self.header = "\n".join([
                f"* {self.name} (by hand)",
                f".lib {NG}/models/cornerMOSlv.lib {mos}",
                f".lib {NG}/models/cornerRES.lib {res}",
                f".lib {NG}/models/cornerCAP.lib {cap}",
                f".temp {temp}", f".param vdd={vdd}", f".param vddq={vdd}"]) + "\n"
            self.netlist = os.path.join(self.dir, "cells.spice")
            from plain_run import subckts
            folder = os.path.join(ROOT, "build", "netlist")
            with open(self.netlist, "w") as f:
                f.write(subckts([os.path.join(folder, p) for p in sorted(os.listdir(folder))]))
            self.vdd, self.vddq, self.temp = vdd, vdd, temp
        from plain_run import subckts
        self.cells = subckts([self.netlist])     # each subcircuit once: cells share sub-cells
        self.record = {"corner": self.name, "vdd": self.vdd, "vddq": self.vddq,
                       "temp": self.temp, "runs": {}}
        self.cpu = {}

    def say(self, text):
        print(f"# {self.bench} {self.name}: {text}", flush=True)

    def deck(self, deck, params=None, tag=None, need=()):
        """Run benches/DECK at this corner with .param overrides; return its figures."""
        tag = tag or os.path.splitext(deck)[0]
        run = os.path.join(self.dir, tag)
        os.makedirs(run, exist_ok=True)
        with open(os.path.join(run, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
            for o in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
                f.write(f"osdi {NG}/osdi/{o}.osdi\n")
        text = open(os.path.join(ROOT, "benches", deck)).read().replace("$ROOT", ROOT)
        title, _, body = text.partition("\n")
        over = "".join(f".param {k}={v}\n" for k, v in (params or {}).items())
        if "\n.end" not in body:
            raise BenchError(f"{deck} has no .end")
        cut = body.rindex("\n.end")
        body = body[:cut] + "\n" + over + body[cut:]
        with open(os.path.join(run, "run.sp"), "w") as f:
            f.write(f"{title} ({self.bench} at {self.name})\n{self.header}\n{self.cells}\n{body}")
        t0 = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        w0 = time.time()
        with open(os.path.join(run, "run.log"), "w") as log:
            r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                               stderr=subprocess.STDOUT)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - t0
        self.cpu[tag] = cpu
        log = open(os.path.join(run, "run.log")).read()
        figs = {}
        for line in log.splitlines():
            m = FIG.match(line.strip())
            if m:
                figs[m.group(1)] = float(m.group(2))
        self.say(f"ran benches/{deck} in {os.path.relpath(run, ROOT)} "
                 f"({cpu:.0f} CPU s, {time.time() - w0:.0f} s) with "
                 + (" ".join(f"{k}={v}" for k, v in (params or {}).items()) or "its defaults"))
        if r.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted", log, re.M):
            raise BenchError(f"ngspice failed on {deck} at {self.name} (rc {r.returncode}); "
                             f"see {run}/run.log")
        missing = [n for n in need if n not in figs]
        if missing:
            raise BenchError(f"{deck} at {self.name} printed no {', '.join(missing)}")
        self.record["runs"][tag] = f"benches/{deck} in {os.path.relpath(run, ROOT)}"
        return figs, run

    def save(self):
        with open(os.path.join(self.dir, "record.json"), "w") as f:
            json.dump(self.record, f, indent=1)
        return os.path.join(self.dir, "record.json")


# ---- 1: slice curves and the comparator
def measure_zq_blocks(c):
    figs, _ = c.deck("zq_slice.sp", need=[f"pu_chord_{n}" for n in range(32)]
                     + [f"pd_chord_{n}" for n in range(32)])
    c.record["slice"] = {"pu_chord_ohm": [figs[f"pu_chord_{n}"] for n in range(32)],
                         "pd_chord_ohm": [figs[f"pd_chord_{n}"] for n in range(32)]}
    need = ["zq_cmp_offset_s0_mv", "zq_cmp_offset_s1_mv", "zq_cmp_polarity", "zq_cmp_polarity_s1"]
    figs, _ = c.deck("zq_cmp.sp", need=need)
    # the comparator as measured: each swap's threshold and which way its output turns
    c.record["zq_cmp"] = {"offset_mv": figs["zq_cmp_offset_s0_mv"],
                          "offset_s1_mv": figs["zq_cmp_offset_s1_mv"],
                          "polarity": int(round(figs["zq_cmp_polarity"])),
                          "polarity_s1": int(round(figs["zq_cmp_polarity_s1"])),
                          "rzq_ohm": 240.0}


# ---- 2 and 4: the logic's training in Icarus against the model
def train(c, steps, regs=None, skew_ps=(0, 0, 0, 0)):
    from tests.logic.train import run_training
    path = c.save()
    work = os.path.join(c.dir, "logic_" + "_".join(steps or ("regs",)))
    codes = run_training(path, work, steps=tuple(steps), skew_ps=tuple(skew_ps),
                         regs=dict(regs or {}))
    c.say("logic (" + ", ".join(steps or ("register write",)) + ") found "
          + " ".join(f"{k}={v}" for k, v in sorted(codes.items())))
    for k in ("zq_pu", "zq_pd", "t0", "t1", "t2", "t3", "dcd", "tap", "ffe", "dly", "zq_fail",
              "qec_fail"):
        if k in codes:
            print(f"code_{k} = {int(codes[k])}")
    return codes


def zq_codes(c):
    measure_zq_blocks(c)
    codes = train(c, ("zq",))
    fail = int(codes.get("zq_fail", 0))
    print(f"zq_fail = {fail}")
    return {"zq_pu": int(codes["zq_pu"]), "zq_pd": int(codes["zq_pd"])}, codes


# ---- 3: pulses, crosstalk, trim and edges at the ZQ codes
def measure_pulses(c, zq):
    import pulses_stim as P
    from lane_stim import T_AGG0
    p = dict(RESET, **zq)
    p.pop("ffe")
    _, run = c.deck("pulses.sp", p, need=["pulses_done"])
    d = np.loadtxt(os.path.join(run, "pulses.dat"), skiprows=1)
    t, v = d[:, 0] * 1e12, d[:, 1]
    ui, dt = P.UI * 1e3, 5.0
    bt = lambda n: P.bit_time_ns(n) * 1e3  # noqa: E731
    # levels: the settled 0 ahead of the first pulse, the settled 1 ahead of the first 0
    v_lo = float(np.mean(v[(t > bt(P.HOT[0] - 3)) & (t < bt(P.HOT[0] - 1))]))
    # flight and TX delay: t = 0 one UI ahead of the first 1's arrival (2 % of its peak) at the
    # RX pad, so an aggressor's crosstalk arriving a little earlier is kept whole
    n0 = P.HOT[0]
    win = (t > bt(n0)) & (t < bt(n0) + 4000)
    rise = v[win] - v_lo
    t_off = float(t[win][np.argmax(rise > 0.02 * rise.max())] - bt(n0)) - ui
    v_hi = float(np.mean(v[(t > bt(P.COLD[0] - 3) + t_off) & (t < bt(P.COLD[0] - 1) + t_off)]))
    grid = np.arange(0.0, P.POST_UI * ui, dt)
    hot = [np.interp(bt(n) + t_off + grid, t, v) - v_lo for n in P.HOT]
    cold = [np.interp(bt(n) + t_off + grid, t, v) - v_hi for n in P.COLD]
    # crosstalk: aggressor bit n is launched at T_AGG0 + n UI (lane_stim); its pulse here at 1 ns
    _, run = c.deck("xtalk.sp", need=["xtalk_done"])
    d = np.loadtxt(os.path.join(run, "xtalk.dat"), skiprows=1)
    tx = d[:, 0] * 1e12
    shift = 1000.0 - (T_AGG0 * 1e3 - bt(0))   # xtalk time of the victim's reference instant
    xt = [np.interp(shift + t_off + grid, tx, d[:, j]) - d[0, j] for j in (1, 2)]
    c.record["pulse"] = {
        "dt_ps": dt, "ui_ps": ui, "v_lo": v_lo, "v_hi": v_hi, "vref": 0.70 * c.vddq,
        "t_flight_ps": t_off,
        "hot": [list(map(float, h)) for h in hot], "cold": [list(map(float, h)) for h in cold],
        "xtalk": [list(map(float, x)) for x in xt]}
    c.record["codes"] = dict(zq)


def measure_edges(c, zq):
    bits = [1, 2, 4, 8, 16, 32]
    figs, _ = c.deck("trim_bits.sp", need=[f"trim_bit_c{n}" for n in bits + [63]])
    # the curve from the bit weights, scaled so that code 63 lands on its own measurement
    w = np.array([figs[f"trim_bit_c{n}"] for n in bits])
    scale = figs["trim_bit_c63"] / w.sum()
    curve = [float(scale * sum(w[i] for i in range(6) if (n >> i) & 1)) for n in range(64)]
    c.record["trim"] = {"delay_ps": curve,
                        "source": f"bit weights {', '.join(f'{x:.3f}' for x in w)} ps scaled by "
                                  f"{scale:.4f} to code 63's {figs['trim_bit_c63']:.3f} ps"}
    p = {"zq_pu": zq["zq_pu"], "zq_pd": zq["zq_pd"], "dly": RESET["dly"]}
    need = [f"{e}_{k}_d{d}" for e in ("rise", "fall") for k in range(4) for d in range(16)]
    figs, _ = c.deck("edges.sp", p, need=need)
    main = {"rise_ps": [[figs[f"rise_{k}_d{d}"] for d in range(16)] for k in range(4)],
            "fall_ps": [[figs[f"fall_{k}_d{d}"] for d in range(16)] for k in range(4)]}
    c.record["edges"] = {"main": main, "replica": main,
                         "replica_source": "the main path's edges: the replicas are not built "
                                           "yet (mux4 and predrv copies come with the layout)"}
    c.record["psdl"] = {"stage_ps": 2.25, "tap_ps": 35.0,
                        "source": "architecture figures (psdl not built yet)"}
    c.say("psdl not built yet: the model's count uses the architecture's stage delay 2.25 ps "
          "and coarse tap 35 ps")


def train_all(c, pulses=True, qec=True):
    """Steps 1 to 5, as far as the bench's figures need: every code its deck runs at."""
    zq, _ = zq_codes(c)
    out = dict(RESET, **zq)
    if pulses:
        measure_pulses(c, zq)
        from model import gigdq_model as gm
        out["ffe"] = int(gm.pick_ffe(gm.Corner.load(c.save(), need=("eye",)), lane_bits()))
        c.say(f"the model's pattern eye picks ffe {out['ffe']}")
    if qec:
        measure_edges(c, zq)
        codes = train(c, ("qec", "dcd"), regs={"ffe": out["ffe"]})
        for k in ("t0", "t1", "t2", "t3", "dcd", "dly", "ffe"):
            out[k] = int(codes[k])
        print(f"qec_fail = {int(codes.get('qec_fail', 0))}")
    for k, v in out.items():
        print(f"{k} = {v}")
    return out


def lane_bits():
    import lane_stim as S
    return S.victim_bits()


# ---- 6: the benches' own decks
def bench_zq(c):
    zq, _ = zq_codes(c)
    figs, _ = c.deck("zq_chord.sp", zq, need=["r_pu_ohm", "r_pd_ohm", "zq_loop_pu_ok",
                                              "zq_loop_pd_ok"])
    for k in ("r_pu_ohm", "r_pd_ohm", "r_pu_slope_ohm", "r_pd_slope_ohm", "zq_loop_pu_ok",
              "zq_loop_pd_ok", "zq_loop_pu_mv", "zq_loop_pd_mv"):
        if k in figs:
            print(f"{k} = {figs[k]:.3f}")


def bench_ffe(c):
    zq, _ = zq_codes(c)
    figs, _ = c.deck("ffe.sp", zq, need=["deemph_max_db", "deemph_min_db", "r_pu_ohm",
                                         "r_pd_ohm"])
    for k, v in figs.items():
        print(f"{k} = {v}")


def bench_latency(c):
    import pulses_stim as P
    codes = train_all(c, pulses=False)
    p = {k: codes[k] for k in ("zq_pu", "zq_pd", "dly", "dcd", "t0", "t1", "t2", "t3")}
    _, run = c.deck("latency.sp", p, need=["latency_sim_done"])
    d = np.loadtxt(os.path.join(run, "latency.dat"), skiprows=1)
    t, pad, ld = d[:, 0] * 1e12, d[:, 1], d[:, 2]
    ldr = crossings(t, ld - c.vdd / 2, True)
    if len(ldr) <= P.LAT_FALL_WORD:
        raise BenchError("latency: too few ld rises")
    lo = np.mean(pad[(t > ldr[P.LAT_RISE_WORD] - 2000) & (t < ldr[P.LAT_RISE_WORD])])
    hi = np.mean(pad[(t > ldr[P.LAT_FALL_WORD] - 2000) & (t < ldr[P.LAT_FALL_WORD])])
    mid = (lo + hi) / 2
    out = []
    for w, rising in ((P.LAT_RISE_WORD, True), (P.LAT_FALL_WORD, False)):
        x = crossings(t, pad - mid, rising, after=ldr[w])
        if not len(x):
            raise BenchError(f"latency: no pad crossing after word {w}")
        out.append((x[0] - ldr[w]) / 1000.0)
    print(f"latency_rise_ns = {out[0]:.4f}")
    print(f"latency_fall_ns = {out[1]:.4f}")
    print(f"latency_ns = {max(out):.4f}")


def crossings(t, s, rising, after=-1e99):
    if rising:
        i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    tc = t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])
    return tc[tc > after]


def run_lane(c, codes):
    p = {k: codes[k] for k in ("zq_pu", "zq_pd", "ffe", "dly", "dcd", "t0", "t1", "t2", "t3")}
    _, run = c.deck("lane.sp", p, need=["lane_sim_done"])
    env = dict(os.environ, SIGNOFF_DIR=run, SIGNOFF_CORNER=c.name)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane_post.py")],
                       cwd=ROOT, env=env, capture_output=True, text=True)
    sys.stdout.write(r.stdout)
    if r.returncode != 0:
        sys.stderr.write(r.stderr)
        raise BenchError("lane_post.py failed")
    figs = {}
    for line in r.stdout.splitlines():
        m = FIG.match(line.strip())
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs, run


def bench_lane(c):
    codes = train_all(c)
    figs, _ = run_lane(c, codes)
    bits = int(figs.get("bits_checked", 0))
    cpu = c.cpu.get("lane", 0.0)
    print(f"lane_cpu_s_per_bit = {cpu / max(bits, 1):.2f}")


def model_eyes(c, codes):
    from model import gigdq_model as gm
    mc = gm.Corner.load(c.save(), need=("eye",))
    e = gm.pattern_eye(mc, lane_bits(), codes["ffe"])
    s = gm.stat_eye(mc, codes["ffe"], rj_ps=5.0, ber=1e-12)
    return e, s


def bench_model(c):
    codes = train_all(c, qec=False)   # the eyes take the pulses at trims 0 (F12 order)
    e, s = model_eyes(c, codes)
    print(f"eye_height_mv = {e['height_mv']:.2f}")
    print(f"eye_width_ui = {e['width_ui']:.4f}")
    c.say("eye_width_1e12_ui is an estimate: statistical eye from the ffe pulses, ISI and "
          "crosstalk PDFs and 5 ps rms random jitter (Gaussian), at BER 1e-12")
    print(f"eye_width_1e12_ui = {s['width_ui']:.4f}")


def bench_model_check(c):
    codes = train_all(c)
    e, _ = model_eyes(c, codes)
    figs, _ = run_lane(c, codes)
    h, w = figs.get("eye_height_mv"), figs.get("eye_width_ui")
    if not h or not w:
        raise BenchError("the lane printed no eye")
    print(f"model_eye_height_mv = {e['height_mv']:.2f}")
    print(f"model_eye_width_ui = {e['width_ui']:.4f}")
    print(f"height_error_pct = {100 * abs(e['height_mv'] - h) / h:.2f}")
    print(f"width_error_pct = {100 * abs(e['width_ui'] - w) / w:.2f}")


def bench_record(c):
    """Steps 1 to 3 alone: the corner's measurement record, for the logic's tests
    (tests/logic/records, written by tests/logic/make_records.py)."""
    zq, _ = zq_codes(c)
    measure_pulses(c, zq)
    measure_edges(c, zq)
    print("record = 1")


BENCHES = {"record": bench_record, "zq": bench_zq, "ffe": bench_ffe, "latency": bench_latency,
           "lane": bench_lane,
           "model": bench_model, "model_check": bench_model_check}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--corner", choices=sorted(CORNERS), help="by hand, outside signoff")
    a = ap.parse_args()
    c = Corner(a.bench, a.corner)
    c.say(f"vdd {c.vdd} V, vddq {c.vddq} V, {c.temp} C, cells from {c.netlist}")
    try:
        BENCHES[a.bench](c)
    except BenchError as e:
        print(f"gigdq.py {a.bench} at {c.name}: {e}", file=sys.stderr)
        return 1
    finally:
        c.save()
        total = sum(c.cpu.values())
        c.say("CPU s by deck: " + ", ".join(f"{k} {v:.0f}" for k, v in c.cpu.items())
              + f"; total {total:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
