#!/usr/bin/env python3
# The lane's command benches: zq, ffe, latency, lane, model, energy (and, outside CI, qec_sweep:
# make qec-sweep; lane_mm: make lane-crossed).
#   signoff: command = "python3 benches/gigdq.py BENCH" (SIGNOFF_* from signoff)
#   by hand: python3 benches/gigdq.py BENCH --corner tt   (build/gigdq/BENCH/CORNER, xschem netlists)
# Order inside a run (architecture, lane bench as a command bench; F12):
#   1 slice curves, zq_cmp offset      transistors
#   2 ZQ training                      logic in Icarus against the model
#   3 pulses, crosstalk, trim, edges   transistors at the trained ZQ codes
#   4 FFE pick                         model's pattern eye at the trained ZQ codes
#   5 QEC, DCD and CAL training        logic in Icarus against the model; ffe written to its register
#                                      (QEC on the replicas, DCD at the pad at that ffe, the
#                                      replica calibration at the pad: TRAIN_ORDER)
#   6 the bench's own deck             transistors at every code found (lane: the lane deck, the
#                                      spread deck and the model's eye against the lane's, at once)
# No cache: every run simulates what its figures need.
import argparse
import json
import os
import re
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
RESET = {"zq_pu": 16, "zq_pd": 16, "dly": 7, "dcd": 16, "ffe": 0,
         "t0": 0, "t1": 0, "t2": 0, "t3": 0}


class BenchError(RuntimeError):
    pass


# A deck whose operating point fails (ss MOS at -40 C with mismatch: Newton's first try and
# gmin stepping end at their iteration limit) is run once more straight from gmin stepping with
# a larger limit; a latch may then start in its other state, which the warm-up bits clear.
OP_FAILED = re.compile(r"operating point could not be simulated|Transient op failed")
OP_AID = ".option noopiter itl1=1000\n"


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
        if not os.path.exists(os.path.join(ROOT, "benches", deck)):
            raise BenchError(f"benches/{deck} does not exist")
        text = open(os.path.join(ROOT, "benches", deck)).read().replace("$ROOT", ROOT)
        title, _, body = text.partition("\n")
        over = "".join(f".param {k}={v}\n" for k, v in (params or {}).items())
        if "\n.end" not in body:
            raise BenchError(f"{deck} has no .end")
        cut = body.rindex("\n.end")
        w0, cpu = time.time(), 0.0
        for extra in ("", OP_AID):
            with open(os.path.join(run, "run.sp"), "w") as f:
                f.write(f"{title} ({self.bench} at {self.name})\n{self.header}\n{self.cells}\n"
                        + body[:cut] + "\n" + over + extra + body[cut:])
            # ngspice's notes go to stderr, in run.err: in run.log they can split a figure's line
            with open(os.path.join(run, "run.log"), "w") as log, \
                    open(os.path.join(run, "run.err"), "w") as err:
                r = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=err)
                _, status, use = os.wait4(r.pid, 0)  # this run's own CPU, whatever runs beside it
                r.returncode = os.waitstatus_to_exitcode(status)
            cpu += use.ru_utime
            log = open(os.path.join(run, "run.log")).read()
            errs = open(os.path.join(run, "run.err")).read()
            if extra or not OP_FAILED.search(log + errs):
                break
            self.say(f"benches/{deck}: no operating point; run again with {OP_AID.strip()}")
        self.cpu[tag] = cpu
        figs = {}
        for line in log.splitlines():
            m = FIG.match(line.strip())
            if m:
                figs[m.group(1)] = float(m.group(2))
        self.say(f"ran benches/{deck} in {os.path.relpath(run, ROOT)} "
                 f"({cpu:.0f} CPU s, {time.time() - w0:.0f} s) with "
                 + (" ".join(f"{k}={v}" for k, v in (params or {}).items()) or "its defaults"))
        if r.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted", log + errs, re.M):
            raise BenchError(f"ngspice failed on {deck} at {self.name} (rc {r.returncode}); "
                             f"see {run}/run.log and run.err")
        missing = [n for n in need if n not in figs]
        if missing:
            raise BenchError(f"{deck} at {self.name} printed no {', '.join(missing)}")
        self.record["runs"][tag] = f"benches/{deck} in {os.path.relpath(run, ROOT)}"
        return figs, run

    def parallel(self, *jobs):
        """Independent steps at once, each deck in its own folder and one ngspice thread; the
        first error stops the bench once all have ended."""
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(len(jobs)) as ex:
            futs = [ex.submit(j) for j in jobs]
        for f in futs:
            if f.exception() is not None:
                raise f.exception()
        return [f.result() for f in futs]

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
TRAIN_ORDER = ("qec", "dcd", "cal")


def train(c, steps, regs=None, skew_ps=(0, 0, 0, 0), tag="", path=None):
    """The logic in Icarus on the record at `path` (default: the corner's record, saved now);
    codes printed as code_NAME, or TAG_code_NAME for a second training in the same run."""
    from tests.logic.train import run_training
    path = path or c.save()
    work = os.path.join(c.dir, "logic_" + "_".join(steps or ("regs",)) + (f"_{tag}" if tag else ""))
    codes = run_training(path, work, steps=tuple(steps), skew_ps=tuple(skew_ps),
                         regs=dict(regs or {}))
    c.say("logic (" + ", ".join(steps or ("register write",))
          + (f", skew {list(skew_ps)} ps" if any(skew_ps) else "") + ") found "
          + " ".join(f"{k}={v}" for k, v in sorted(codes.items())))
    for k in ("zq_pu", "zq_pd", "t0", "t1", "t2", "t3", "dcd", "tap", "ptap", "o0", "o1", "o2",
              "o3", "pad_spread", "ffe", "dly", "zq_fail", "qec_fail"):
        if k in codes:
            print(f"{tag + '_' if tag else ''}code_{k} = {int(codes[k])}")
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
    c.record["codes"] = {k: int(p[k]) for k in ("zq_pu", "zq_pd", "t0", "t1", "t2", "t3", "dcd",
                                                 "dly")}


def measure_edges(c, zq):
    """One deck (benches/redges.sp) in the lane's own clock path on a running clock: each
    phase's rising and falling edge at dcd codes DCD_MEASURED along the main path (the pad and
    dmain) and through replica A (psdl's input), through pad_mon at swap 0 and 1 (psdl's pm
    input), and the trims' effect on each of those edges at the deck's trim codes, dcd 16 (F14)."""
    need_cells(c, ("predrv_rep", "pform", "psdl", "pad_mon"),
               "the replica path, pad_mon and the psdl")
    p = {"zq_pu": zq["zq_pu"], "zq_pd": zq["zq_pd"], "dly": RESET["dly"]}
    figs, run = c.deck("redges.sp", p, need=[pre + n for pre in ("", "main_", "pre_", "pad_",
                                                                 "pm_s0_", "pm_s1_")
                                             for n in EDGE_FIGS]
                         + ["trim_code_j0"] + [f"skew_{p}_{k}" for p in ("pad", "rep")
                                               for k in range(4)])
    where = os.path.relpath(run, ROOT)
    fill = f"dcd codes {' '.join(map(str, DCD_MEASURED))} measured, the others on the cubic " \
           f"fitted to them"
    pad, dmain = edges_of(figs, "pad_"), edges_of(figs, "main_")
    pad["source"] = f"benches/redges.sp in {where}: bench phase K to the pad's mid-level " \
                    f"crossing (sst_drv at ffe 0, 250 fF, 60 ohm to VDDQ, pad_mon enabled); " \
                    + fill
    dmain["source"] = f"benches/redges.sp in {where}: bench phase K to dmain; " + fill
    rep, pre = edges_of(figs), edges_of(figs, "pre_")
    pm = {}
    for sw in (0, 1):
        pm[sw] = edges_of(figs, f"pm_s{sw}_")
        pm[sw]["source"] = (f"benches/redges.sp in {where}: bench phase K to pad_mon's out at "
                            f"50 % of VDD, swap {sw}, for the pad's rising (rise_ps) and falling "
                            f"(fall_ps) data edge of window K (out "
                            + ("follows the pad" if sw == 0 else "moves against the pad")
                            + f"), Vref 0.70 VDDQ, out into psdl_sel3's pm leg selected; 1010 "
                              f"and 0101; " + fill)
    c.record["edges"] = {"main": pad, "dmain": dmain, "replica": rep,
                         "pm_s0": pm[0], "pm_s1": pm[1],
                         "replica_source": f"benches/redges.sp in {where}: bench phase K to "
                                           f"the pulse former's output (psdl input) through "
                                           f"replica A; " + fill}
    c.record["trim"] = trims_of(figs, where)
    c.record["skew"] = skew_of(figs, where)
    # worst |(rise - fall) on the replica path - (rise - fall) on the main path at dmain| over
    # K and D
    dm = np.array(dmain["rise_ps"]) - np.array(dmain["fall_ps"])
    print(f"rep_dcd_track_ps = "
          f"{np.abs(np.array(rep['rise_ps']) - np.array(rep['fall_ps']) - dm).max():.3f}")
    print(f"rep_pre_track_ps = "
          f"{np.abs(np.array(pre['rise_ps']) - np.array(pre['fall_ps']) - dm).max():.3f}")


TRIM_PATHS = {"main": "pad", "replica": "rep", "dmain": "dmain"}   # record path: deck's name
EDGE_PREFIX = {"pad": "pad_", "rep": "", "dmain": "main_"}
SKEW_PS = 30.0                         # redges.sp's skew part: bench phase 1 this late


def skew_of(figs, where):
    """skew.PATH.dev_ps[K]: how far phase K's edge moves beyond the skew on its own bench phase
    when bench phase 1 is SKEW_PS late (1010, dcd 0, trims 0): the skewed run's edge less the
    same edge without the skew, both from their own bench phase."""
    out = {"phase": 1, "skew_ps": SKEW_PS}
    for path, name in TRIM_PATHS.items():
        dev = []
        for k in range(4):
            e = "rise" if k % 2 == 0 else "fall"
            base = f"{EDGE_PREFIX[name]}{e}_{k}_d0"
            if f"skew_{name}_{k}" not in figs or base not in figs:
                raise BenchError(f"redges.sp printed no skew_{name}_{k} or {base}")
            dev.append(round(float(figs[f"skew_{name}_{k}"] - figs[base]), 3))
        out[path] = {"dev_ps": dev}
    out["source"] = (f"benches/redges.sp in {where}: 1010 with bench phase 1 {SKEW_PS:g} ps late "
                     f"against the same windows without it (dcd 0, trims 0)")
    return out


def trims_of(figs, where):
    """trim.PATH.rise_ps[K][code] and fall_ps[K][code] for the 64 codes: the delay each code
    adds to phase K's rising and falling data edge, less code 0's, at the deck's codes as read,
    the others on the monotone cubic (PCHIP) through them."""
    from scipy.interpolate import PchipInterpolator
    codes = []
    while f"trim_code_j{len(codes)}" in figs:
        codes.append(int(round(figs[f"trim_code_j{len(codes)}"])))
    if len(codes) < 3 or codes[0] != 0 or codes[-1] != 63 or sorted(set(codes)) != codes:
        raise BenchError(f"redges.sp read trim codes {codes}: want 0 first, 63 last, rising")
    out = {"codes": codes}
    for path, name in TRIM_PATHS.items():
        out[path] = {}
        for e in ("rise", "fall"):
            rows = []
            for k in range(4):
                try:
                    y = np.array([figs[f"trim_{name}_{e}_{k}_j{j}"] for j in range(len(codes))])
                except KeyError as err:
                    raise BenchError(f"redges.sp printed no {err.args[0]}") from None
                y = y - y[0]
                full = PchipInterpolator(codes, y)(np.arange(64))
                full[codes] = y
                rows.append([float(v) for v in full])
            out[path][f"{e}_ps"] = rows
    out["source"] = (f"benches/redges.sp in {where}: bench phase K to the pad (main), dmain "
                     f"and psdl's input (replica), dcd 16, all four trims stepped together on a "
                     f"running clock, each edge read the third of its phase at its code, over "
                     f"two periods after the step; codes {' '.join(map(str, codes))} read, the "
                     f"others by PCHIP")
    return out


def measure_qec_blocks(c, zq, *more):
    """What the model's QEC needs, at once: edges and trims, and the psdl at each polarity
    (with any other independent steps in `more`)."""
    out = c.parallel(lambda: measure_edges(c, zq), lambda: psdl_runs(c), *more)
    measure_psdl(c, *out[1])
    return out[2:]


def need_cells(c, names, what):
    have = set(re.findall(r"^\.subckt\s+(\S+)", c.cells, re.M | re.I))
    missing = [n for n in names if n not in have]
    if missing:
        raise BenchError(f"{what} need the cells {', '.join(missing)}, not in this bench's "
                         f"netlist ({c.netlist}): list them in the bench's cell")


# redges.sp's dcd codes (16: the QEC training's code, dcd at reset); the cubic through them is
# within 0.03 ps of predrv's 32 codes at tt (wt_predrv5's build/signoff/predrv5_tt)
DCD_MEASURED = (0, 8, 16, 24, 31)
DCD_CODES = 32
EDGE_FIGS = [f"{e}_{k}_d{d}" for e in ("rise", "fall") for k in range(4) for d in DCD_MEASURED]


def edges_of(figs, pre=""):
    """rise_ps[K][D] and fall_ps[K][D] for the DCD_CODES dcd codes: the measured codes
    (DCD_MEASURED)
    as read, the others on the cubic fitted to them (each edge a smooth curve of the code: the
    DCD stage's conductance steps by one unit a code)."""
    x = np.array(DCD_MEASURED, float)

    def curve(e, k):
        y = np.array([figs[f"{pre}{e}_{k}_d{d}"] for d in DCD_MEASURED])
        full = np.polyval(np.polyfit(x, y, 3), np.arange(DCD_CODES))
        full[list(DCD_MEASURED)] = y
        return [float(v) for v in full]
    return {"rise_ps": [curve("rise", k) for k in range(4)],
            "fall_ps": [curve("fall", k) for k in range(4)]}


def psdl_run(c, p, tap=None):
    """benches/psdl.sp at one polarity (P = 0 one-hot, pol 0; P = 1 one-cold, pol 1), its count
    sweep at `tap` where given."""
    need = [f"psdl_ref_tap_p{p}", f"psdl_warm_count_p{p}"] \
        + [f"psdl_tap_p{p}_{k}_ps" for k in range(32)] \
        + [f"psdl_stage_p{p}_{n}_ps" for n in range(64)] \
        + [f"psdl_{k}_p{p}" for k in ("monotonic", "missing", "bubbles", "mid_scale_ok")] \
        + [f"psdl_{k}_p{p}_ps" for k in ("span", "tap_step_min", "tap_step_max", "span_margin")]
    p_over = {"pfirst": p, "plast": p + 1}
    if tap is not None:
        p_over["tapsw"] = int(tap)
    return c.deck("psdl.sp", p_over, tag=f"psdl_p{p}", need=need)


def psdl_runs(c):
    """Both polarities, one after the other: pol 1's count sweep at pol 0's tap, so that the
    model's two count laws are fitted where they can be compared (the same coarse units)."""
    r0 = psdl_run(c, 0)
    return r0, psdl_run(c, 1, tap=int(round(r0[0]["psdl_ref_tap_p0"])))


def measure_psdl(c, *runs):
    """The psdl as the two runs of benches/psdl.sp measured it: per-tap loss, per-stage shrink
    and the count sweep at the reference tap; the rows from the worse polarity."""
    rec = {"source": "benches/psdl.sp in " + " and ".join(os.path.relpath(r, ROOT)
                                                         for _, r in runs)
                     + ": per-tap loss, per-stage shrink and each polarity's count sweep "
                       "after a warm-up pulse, pol 1 at pol 0's reference tap"}
    for p, (figs, _) in enumerate(runs):
        n_sweep = 0
        while f"psdl_width_p{p}_{n_sweep}_ps" in figs and f"psdl_count_p{p}_{n_sweep}" in figs:
            n_sweep += 1
        if n_sweep < 2:
            raise BenchError(f"psdl.sp at {c.name} printed no count sweep for P = {p}")
        rec[f"p{p}"] = {"ref_tap": int(round(figs[f"psdl_ref_tap_p{p}"])),
                        "tap_loss_ps": [figs[f"psdl_tap_p{p}_{k}_ps"] for k in range(32)],
                        "stage_ps": [figs[f"psdl_stage_p{p}_{n}_ps"] for n in range(64)],
                        "sweep_width_ps": [figs[f"psdl_width_p{p}_{i}_ps"] for i in range(n_sweep)],
                        "sweep_count": [int(round(figs[f"psdl_count_p{p}_{i}"]))
                                        for i in range(n_sweep)],
                        "warm_count": int(round(figs[f"psdl_warm_count_p{p}"]))}
    rec["ref_tap"] = rec["p0"]["ref_tap"]
    c.record["psdl"] = rec
    f = [figs for figs, _ in runs]
    rows = {
        "psdl_stage_max_ps": max(max(rec[f"p{p}"]["stage_ps"]) for p in (0, 1)),
        "psdl_stage_min_ps": min(min(rec[f"p{p}"]["stage_ps"]) for p in (0, 1)),
        "psdl_span_ps": min(f[p][f"psdl_span_p{p}_ps"] for p in (0, 1)),
        "psdl_tap_min_ps": min(f[p][f"psdl_tap_step_min_p{p}_ps"] for p in (0, 1)),
        "psdl_tap_max_ps": max(f[p][f"psdl_tap_step_max_p{p}_ps"] for p in (0, 1)),
        "psdl_span_margin_ps": min(f[p][f"psdl_span_margin_p{p}_ps"] for p in (0, 1)),
        "psdl_monotonic": min(f[p][f"psdl_monotonic_p{p}"] for p in (0, 1)),
        "psdl_missing": sum(f[p][f"psdl_missing_p{p}"] for p in (0, 1)),
        "psdl_mid_scale_ok": min(f[p][f"psdl_mid_scale_ok_p{p}"] for p in (0, 1))}
    # the psdl rows, judged on the lane bench's runs
    for k, v in rows.items():
        print(f"{k} = {v:g}")
    from model import gigdq_model as gm
    try:
        mc = gm.Corner.load(c.record, need=("qec",))
    except gm.ModelInputError as e:
        raise BenchError(f"the psdl figures do not make a model: {e}") from None
    c.say(gm.psdl_note(mc))
    # the model's count law against each polarity's own sweep: points it reproduces
    for p, pol in ((0, +1), (1, -1)):
        line = mc.psdl["lines"][pol]
        print(f"psdl_fit_reproduced_p{p} = {line['fit_reproduced']}")
        print(f"psdl_fit_points_p{p} = {len(rec[f'p{p}']['sweep_count'])}")
        print(f"psdl_fit_gain_p{p} = {line['gain']:.3f}")
        print(f"psdl_fit_offset_p{p}_ps = {line['offset_ps']:.3f}")


def zq_and_ffe(c, pulses=True):
    """Steps 1, 2 and (with pulses) 3's pulses and 4: the codes of a bench that runs at the QEC
    reset codes (trims 0, dcd 16)."""
    zq, _ = zq_codes(c)
    out = dict(RESET, **zq)
    if pulses:
        from model import gigdq_model as gm
        measure_pulses(c, zq)
        out["ffe"] = int(gm.pick_ffe(gm.Corner.load(c.save(), need=("eye",)), lane_bits()))
        c.say(f"the model's pattern eye picks ffe {out['ffe']}")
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
    # ZQ trained (F10); the QEC and DCD codes at reset (trims 0, the least delay; dcd 16): with no
    # skew on the phases their training moves the first bit by a few ps, and it costs a replica
    # edge and psdl run a corner (F11)
    codes = zq_and_ffe(c, pulses=False)
    c.say("latency at the QEC reset codes: trims 0, dcd 16")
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


# ---- the spread deck: QEC and DCD trained on the model with a skewed phase, then the UI spread
# on transistors at the codes found (benches/qec_spread.sp; architecture, measurement
# definitions: UI spread); the lane bench runs the case of 30 ps on c1, make qec-sweep the rest
QEC_SKEW = (0.0, 30.0, 0.0, 0.0)       # 30 ps on c1, the measurement definition's
SEGMENTS = {  # benches/qec_spread.sp: name, start (ps), W0..W3 bits
    "P": (0.0, (1, 0, 0, 0)), "A": (6000.0, (1, 0, 1, 0)), "B": (27000.0, (0, 1, 0, 1)),
    "C": (48000.0, (1, 0, 1, 0)), "D": (69000.0, (1, 0, 1, 0)), "E": (90000.0, (0, 1, 0, 1))}
# each segment read over 8 periods (33 pad edges) from its first pad edge two periods after its
# switch (F14: the first edges after a switch read up to 4 ps off); 21 ns a segment leaves half
# a UI for where that edge falls
SEG_PS, SETTLE_PS, PERIOD_PS, UI, EDGES = 21000.0, 4000.0, 2000.0, 500.0, 33


def spread_segments(run, vdd):
    """UI widths of each segment of qec_spread.dat: UI_k = mean interval from the pad's
    mid-level crossing that opens W_k to the one that opens W_k+1, over 8 periods from the
    segment's first pad edge two periods or more after its switch. Segment P (1000) labels the windows: its W0 crossing's delay after c'_0's rise."""
    d = np.loadtxt(os.path.join(run, "qec_spread.dat"), skiprows=1)
    t, pad, cd0, dmain = d[:, 0] * 1e12, d[:, 1], d[:, 2], d[:, 3]
    r0 = crossings(t, cd0 - vdd / 2, True)
    if len(r0) < 40:
        raise BenchError(f"qec_spread: {len(r0)} rises of c'_0, fewer than the run holds")

    def window(t0, t1):
        m = (t >= t0) & (t < t1)
        lo, hi = np.percentile(pad[m], 2), np.percentile(pad[m], 98)
        mid = 0.5 * (lo + hi)
        up = crossings(t[m], pad[m] - mid, True)
        dn = crossings(t[m], pad[m] - mid, False)
        return lo, hi, mid, up, dn, float(np.mean(pad[m] > mid))

    lo, hi, mid, up, dn, frac = window(1500.0, 6000.0)
    invert = frac > 0.5          # 1000 high a quarter of the time unless the path inverts
    open0 = dn if invert else up
    if not len(open0):
        raise BenchError("qec_spread: no W0 crossing in the labelling segment")
    lag = [x - r0[r0 < x][-1] for x in open0 if (r0 < x).any()]
    d0 = float(np.mean(lag))
    ref = r0[r0 > SETTLE_PS][0]
    out = {"d0_ps": d0, "invert": invert}
    for name, (start, bits) in SEGMENTS.items():
        if name == "P":
            continue
        lo, hi, mid, up, dn, _ = window(start + SETTLE_PS, start + SEG_PS)
        ev = sorted([(x, 1) for x in up] + [(x, 0) for x in dn])
        if len(ev) < EDGES:
            raise BenchError(f"qec_spread: segment {name}: {len(ev)} pad edges, fewer than "
                             f"{EDGES}")
        ev = ev[:EDGES]
        lab = [(x, int(round(((x - ref - d0) % PERIOD_PS) / UI)) % 4, r) for x, r in ev]
        for x, k, r in lab:
            want = bits[k] ^ bits[(k - 1) % 4]
            rising = bool(bits[k]) != invert
            if not want or r != int(rising):
                raise BenchError(f"qec_spread: segment {name}: a {'rise' if r else 'fall'} at "
                                 f"{x:.1f} ps labelled W{k}, not the pattern's")
        samples = {k: [] for k in range(4)}
        for (x, k, _), (y, k2, _) in zip(lab, lab[1:]):
            if k2 != (k + 1) % 4:
                raise BenchError(f"qec_spread: segment {name}: W{k} at {x:.1f} ps followed by "
                                 f"W{k2}")
            samples[k].append(y - x)
        if any(len(v) < 8 for v in samples.values()):
            raise BenchError(f"qec_spread: segment {name}: fewer than 8 periods of each UI "
                             f"({[len(v) for v in samples.values()]})")
        ui = [float(np.mean(samples[k])) for k in range(4)]
        # the driver's own part: dmain's 50 % crossing to the pad's mid-level crossing, rising
        # and falling data (dmain follows the data)
        m = (t >= start + SETTLE_PS - 1000.0) & (t < start + SEG_PS)
        lag = {}
        for rising in (True, False):
            src = crossings(t[m], dmain[m] - vdd / 2, rising)
            dst = [x for x, r in ev if r == int(rising != invert)]
            lag[rising] = float(np.mean([x - src[src < x][-1] for x in dst
                                         if (src < x).any()]))
        out[name] = {"ui": ui, "spread": max(ui) - min(ui), "drv_rise_ps": lag[True],
                     "drv_fall_ps": lag[False],
                     "dcd": 0.5 * (ui[0] + ui[2]) - 0.5 * (ui[1] + ui[3]),
                     "levels": (lo, hi), "n": min(len(v) for v in samples.values())}
    return out


def qec_train(c, skew):
    """Steps 1 and 3 for make qec-sweep: ZQ, then the blocks the model's QEC needs (edges and
    trims of the main and replica paths, psdl)."""
    zq, _ = zq_codes(c)
    measure_qec_blocks(c, zq)
    return zq


def qec_case(c, zq, skew, tag="qec_spread"):
    """QEC and DCD on the model with `skew`, then the transistor deck at the codes found."""
    codes = train(c, TRAIN_ORDER, regs=dict(zq), skew_ps=skew)
    return (codes,) + spread_deck(c, zq, codes, skew, tag)


def spread_deck(c, zq, codes, skew, tag="qec_spread"):
    """benches/qec_spread.sp at the codes the logic found with `skew` on the phases; the pad's
    segments and the model's 1010 and 0101 UIs at the same codes."""
    fail = int(codes.get("qec_fail", 0))
    c.say(f"QEC and DCD with skew {list(skew)} ps on c0..c3: cause {codes.get('cause')}, "
          f"{codes.get('passes')} passes")
    need_cells(c, ("pad_mon", "psdl"), "the spread deck's pad_mon and its load")
    p = {"zq_pu": zq["zq_pu"], "zq_pd": zq["zq_pd"], "dly": RESET["dly"], "dcd": codes["dcd"]}
    for k in range(4):
        p[f"t{k}"] = int(codes[f"t{k}"])
        p[f"sk{k}"] = float(skew[k])
    _, run = c.deck("qec_spread.sp", p, tag=tag, need=["qec_spread_done"])
    seg = spread_segments(run, c.vdd)
    from model import gigdq_model as gm
    mc = gm.Corner.load(c.record, need=("qec",))
    trims = [p[f"t{k}"] for k in range(4)]
    model = (gm.ui_widths_1010_ps(mc, trims, codes["dcd"], skew),
             gm.ui_widths_0101_ps(mc, trims, codes["dcd"], skew))
    return fail, seg, model


def print_spread(c, codes, fail, seg, model):
    print(f"qec_fail = {fail}")
    c.say(f"pad levels {seg['D']['levels'][0]:.3f} / {seg['D']['levels'][1]:.3f} V, W0 crossing "
          f"{seg['d0_ps']:.1f} ps after c'_0 ({'inverting' if seg['invert'] else 'non-inverting'}"
          f" path), {seg['D']['n']} periods a UI")
    for name, what in (("A", "untrained 1010 (trims 0, dcd 16)"),
                       ("B", "untrained 0101 (trims 0, dcd 16)"),
                       ("C", "1010, trims trained, dcd 16"), ("D", "1010, trained"),
                       ("E", "0101, trained")):
        g = seg[name]
        c.say(f"{what}: UIs " + " ".join(f"{x:.2f}" for x in g["ui"])
              + f" ps, spread {g['spread']:.2f} ps, even minus odd {g['dcd']:+.2f} ps; dmain to "
              f"pad {g['drv_rise_ps']:.2f} ps rising, {g['drv_fall_ps']:.2f} ps falling")
    for k in range(4):
        print(f"ui_{k}_ps = {seg['D']['ui'][k]:.3f}")
    for k in range(4):
        print(f"ui_0101_{k}_ps = {seg['E']['ui'][k]:.3f}")
    print(f"ui_spread_untrained_1010_ps = {seg['A']['spread']:.3f}")
    print(f"ui_spread_untrained_0101_ps = {seg['B']['spread']:.3f}")
    print(f"ui_spread_untrained_ps = {max(seg['A']['spread'], seg['B']['spread']):.3f}")
    # F5 / F9: the 1010 spread's DCD part (mean of even UIs minus odd UIs), trims trained,
    # before the dcd code (dcd 16) and after it
    print(f"ui_dcd_1010_untrained_ps = {seg['A']['dcd']:.3f}")
    print(f"ui_dcd_1010_before_ps = {seg['C']['dcd']:.3f}")
    print(f"ui_dcd_1010_after_ps = {seg['D']['dcd']:.3f}")
    print(f"ui_spread_trims_dcd8_ps = {seg['C']['spread']:.3f}")
    # outside the replica path (F9): the driver's rise/fall difference from dmain to the pad
    print(f"drv_dcd_1010_ps = {seg['D']['drv_fall_ps'] - seg['D']['drv_rise_ps']:.3f}")
    print(f"ui_spread_1010_ps = {seg['D']['spread']:.3f}")
    print(f"ui_spread_0101_ps = {seg['E']['spread']:.3f}")
    print(f"ui_spread_ps = {max(seg['D']['spread'], seg['E']['spread']):.3f}")
    # the phase and DCD parts of the trained UIs (architecture, measurement definitions): phase
    # part of UI_k the mean of its 1010 and 0101 widths, DCD part half their difference, signed
    # so that it is positive where a 1 is wider (a 1 sits in the even UIs of 1010)
    u10, u01 = np.array(seg["D"]["ui"]), np.array(seg["E"]["ui"])
    phase = 0.5 * (u10 + u01)
    dcd = 0.5 * (u10 - u01) * np.array([1, -1, 1, -1])
    print(f"ui_phase_part_ps = {phase.max() - phase.min():.3f}")
    print(f"ui_dcd_part_ps = {dcd[int(np.argmax(np.abs(dcd)))]:.3f}")
    m10, m01 = model
    c.say("the model's UIs at the same codes (main path to the pad): 1010 "
          + " ".join(f"{x:.2f}" for x in m10) + ", 0101 " + " ".join(f"{x:.2f}" for x in m01)
          + " ps")
    for k in range(4):
        print(f"model_ui_{k}_ps = {m10[k]:.3f}")
    for k in range(4):
        print(f"model_ui_0101_{k}_ps = {m01[k]:.3f}")
    err = np.abs(np.concatenate([np.array(m10) - u10, np.array(m01) - u01]))
    print(f"model_ui_error_ps = {err.max():.3f}")
    print(f"model_ui_spread_1010_ps = {max(m10) - min(m10):.3f}")


def bench_qec_sweep(c):
    """Outside CI (make qec-sweep): the other phases and both signs, 30 ps each, at one corner;
    the blocks measured once, then training and the transistor deck for each case."""
    zq = qec_train(c, QEC_SKEW)
    rows = []
    for phase in range(4):
        for sign in (+1, -1):
            if (phase, sign) == (1, +1):
                continue                           # the lane bench's own case
            skew = [0.0] * 4
            skew[phase] = 30.0 * sign
            tag = f"qec_spread_c{phase}{'p' if sign > 0 else 'm'}"
            try:
                codes, fail, seg, model = qec_case(c, zq, skew, tag)
            except (BenchError, RuntimeError) as e:
                c.say(f"c{phase} {30 * sign:+d} ps: {e}")
                rows.append({"phase": phase, "skew_ps": 30 * sign, "error": str(e)})
                continue
            row = {"phase": phase, "skew_ps": 30 * sign, "qec_fail": fail,
                   "codes": {k: int(codes[k]) for k in ("t0", "t1", "t2", "t3", "dcd", "tap")},
                   "cause": codes.get("cause"),
                   "untrained_ps": max(seg["A"]["spread"], seg["B"]["spread"]),
                   "spread_1010_ps": seg["D"]["spread"], "spread_0101_ps": seg["E"]["spread"],
                   "spread_ps": max(seg["D"]["spread"], seg["E"]["spread"]),
                   "dcd_before_ps": seg["C"]["dcd"], "dcd_after_ps": seg["D"]["dcd"],
                   "ui_1010_ps": seg["D"]["ui"], "ui_0101_ps": seg["E"]["ui"],
                   "model_spread_1010_ps": max(model[0]) - min(model[0]),
                   "run": c.record["runs"].get(tag), "cpu_s": c.cpu.get(tag)}
            rows.append(row)
            c.say(f"c{phase} {30 * sign:+d} ps: codes {row['codes']}, qec_fail {fail}, spread "
                  f"{row['spread_ps']:.2f} ps (1010 {row['spread_1010_ps']:.2f}, 0101 "
                  f"{row['spread_0101_ps']:.2f}), untrained {row['untrained_ps']:.2f}")
    with open(os.path.join(c.dir, "sweep.json"), "w") as f:
        json.dump({"corner": c.name, "zq": zq, "rows": rows, "cpu_s": c.cpu}, f, indent=1)
    print(f"sweep_cases = {len(rows)}")
    print(f"sweep_errors = {sum(1 for r in rows if 'error' in r)}")


def crossings(t, s, rising, after=-1e99):
    if rising:
        i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    tc = t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])
    return tc[tc > after]


def run_lane(c, codes, need=()):
    p = {k: codes[k] for k in ("zq_pu", "zq_pd", "ffe", "dly", "dcd", "t0", "t1", "t2", "t3")}
    deck_figs, run = c.deck("lane.sp", p, need=["lane_sim_done", *need])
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
    return dict(deck_figs, **figs), run


E_DQ = ("clk", "tx", "txq", "odtq", "slc")      # clocks, DQ TX core and I/O, DQ ODT, slicers
E_DQS = ("dqs", "dqsq", "odts", "rxq", "rx")     # DQS TX core and I/O, DQS ODT, dqs_rx
E_BITS = 127
BIT_RATE_GBPS = 2.0


def energy_parts(figs):
    """pJ a bit by domain over the lane's 127 checked bits: the DQ's domains plus one eighth of
    the strobe's."""
    e = {d: figs[f"e_{d}_pj"] / E_BITS for d in E_DQ + E_DQS}
    return {"odt": e["odtq"] + e["odts"] / 8, "drivers": e["txq"] + e["dqsq"] / 8,
            "predrivers_mux": e["tx"] + e["dqs"] / 8, "clocks": e["clk"],
            "receiver": e["slc"] + (e["rxq"] + e["rx"]) / 8}


def bench_lane(c):
    """The chain once (F16), the two trainings (none and 30 ps on c1), then at once: the lane
    deck at the codes found without skew, the spread deck at the codes found with it, and the
    model's eye at the lane's codes against the lane deck's eye."""
    from model import gigdq_model as gm
    zq, _ = zq_codes(c)
    measure_qec_blocks(c, zq, lambda: measure_pulses(c, zq))
    codes = dict(RESET, **zq)
    codes["ffe"] = int(gm.pick_ffe(gm.Corner.load(c.record, need=("eye",)), lane_bits()))
    c.say(f"the model's pattern eye picks ffe {codes['ffe']}")
    path = c.save()
    found, skewed = c.parallel(
        lambda: train(c, TRAIN_ORDER, regs={"ffe": codes["ffe"], **zq}, path=path),
        lambda: train(c, TRAIN_ORDER, regs=dict(zq), skew_ps=QEC_SKEW, tag="skew", path=path))
    for k in ("t0", "t1", "t2", "t3", "dcd", "dly", "ffe"):
        codes[k] = int(found[k])
    print(f"qec_fail_noskew = {int(found.get('qec_fail', 0))}")
    for k, v in codes.items():
        print(f"{k} = {v}")
    c.say("the lane deck at these codes and the spread deck at the skewed training's, at once")
    (figs, _), spread = c.parallel(
        lambda: run_lane(c, codes, need=[f"e_{d}_pj" for d in E_DQ + E_DQS]),
        lambda: spread_deck(c, zq, skewed, QEC_SKEW))
    print_spread(c, skewed, *spread)
    bits = int(figs.get("bits_checked", 0))
    if bits <= 0:
        raise BenchError("the lane checked no bits")
    print(f"lane_cpu_s_per_bit = {c.cpu.get('lane', 0.0) / bits:.2f}")
    e = sum(energy_parts(figs).values())
    print(f"lane_energy_pj_per_bit = {e:.4f}")
    print(f"lane_power_mw = {e * BIT_RATE_GBPS:.3f}")
    # the model against this lane deck: the same bits, fold and codes (the pulses moved to the
    # lane's trims and dcd by the main path's measured trims and edges at the pad)
    trims = [codes[f"t{k}"] for k in range(4)]
    mc = gm.at_codes(gm.Corner.load(c.record, need=("eye", "qec")), trims, codes["dcd"])
    m = gm.pattern_eye(mc, lane_bits(), codes["ffe"])
    h, w = figs.get("eye_height_mv"), figs.get("eye_width_ui")
    if not h or not w:
        raise BenchError("the lane printed no eye")
    c.say(f"model at trims {trims}, dcd {codes['dcd']}, ffe {codes['ffe']}: "
          f"{m['height_mv']:.1f} mV, {m['width_ui']:.4f} UI; lane {h:.1f} mV, {w:.4f} UI")
    print(f"model_eye_height_mv = {m['height_mv']:.2f}")
    print(f"model_eye_width_ui = {m['width_ui']:.4f}")
    print(f"model_height_error_pct = {100 * abs(m['height_mv'] - h) / h:.2f}")
    print(f"model_width_error_pct = {100 * abs(m['width_ui'] - w) / w:.2f}")


def bench_energy(c):
    """Energy a bit (architecture, measurement definitions: energy): the lane deck with PRBS7 at
    ffe 0 (0 dB), trained ZQ codes, QEC codes at reset, each domain's source integrated over the
    127 checked bits; the DQ's domains plus one eighth of the strobe's."""
    zq, _ = zq_codes(c)
    codes = dict(RESET, **zq)
    c.say("energy at ffe 0 and the QEC reset codes (trims 0, dcd 16)")
    figs, _ = run_lane(c, codes, need=[f"e_{d}_pj" for d in E_DQ + E_DQS])
    if int(figs.get("errors", -1)) != 0:
        c.say(f"the energy run's lane reports {figs.get('errors')} errors")
    parts = energy_parts(figs)
    for k, v in parts.items():
        print(f"energy_{k}_pj_per_bit = {v:.4f}")
    print(f"energy_pj_per_bit = {sum(parts.values()):.4f}")


LANE_MM_FFE = 2   # the model's pick at tt and ff_cold (CI of d933c41), fixed for every sample and crossing


def bench_lane_mm(c):
    """The lane deck on one chip's mismatch (a signoff sample) at its corner: ZQ trained on that
    chip, ffe 2, the launch delay and QEC codes at reset (dly 7, trims 0, dcd 16); PRBS7
    errors, bits checked, the eye and each slicer's sampling offset (signoff/lane_crossed.toml)."""
    zq, _ = zq_codes(c)
    codes = dict(RESET, **zq)
    codes["ffe"] = LANE_MM_FFE
    for k, v in codes.items():
        print(f"{k} = {v}")
    figs, _ = run_lane(c, codes)
    bits = int(figs.get("bits_checked", 0))
    if bits <= 0:
        raise BenchError("the lane checked no bits")
    print(f"lane_cpu_s_per_bit = {c.cpu.get('lane', 0.0) / bits:.2f}")


def model_eyes(c, codes):
    from model import gigdq_model as gm
    mc = gm.Corner.load(c.save(), need=("eye",))
    e = gm.pattern_eye(mc, lane_bits(), codes["ffe"])
    s = gm.stat_eye(mc, codes["ffe"], rj_ps=5.0, ber=1e-12)
    return e, s


def bench_model(c):
    codes = zq_and_ffe(c)   # the eyes take the pulses at trims 0 (F12 order)
    e, s = model_eyes(c, codes)
    print(f"eye_height_mv = {e['height_mv']:.2f}")
    print(f"eye_width_ui = {e['width_ui']:.4f}")
    c.say("eye_width_1e12_ui is an estimate: statistical eye from the ffe pulses, ISI and "
          "crosstalk PDFs and 5 ps rms random jitter (Gaussian), at BER 1e-12")
    print(f"eye_width_1e12_ui = {s['width_ui']:.4f}")


def bench_record(c):
    """Steps 1 and 3 without the pulses: the corner's measurement record of the blocks the
    logic's training reads, for the logic's tests (tests/logic/records, written by
    tests/logic/make_records.py)."""
    zq, _ = zq_codes(c)
    measure_qec_blocks(c, zq)
    print("record = 1")


BENCHES = {"record": bench_record, "zq": bench_zq, "ffe": bench_ffe, "latency": bench_latency,
           "lane": bench_lane, "lane_mm": bench_lane_mm, "qec_sweep": bench_qec_sweep, "model": bench_model,
           "energy": bench_energy}


def sweep_table(out):
    """make qec-sweep's summary: every case of build/gigdq/qec_sweep/CORNER/sweep.json as one
    table (markdown) in `out`."""
    rows = []
    for corner in CORNERS:
        path = os.path.join(ROOT, "build", "gigdq", "qec_sweep", corner, "sweep.json")
        if not os.path.exists(path):
            raise BenchError(f"{path} is missing: make qec-sweep runs every corner first")
        with open(path) as f:
            sw = json.load(f)
        cpu = sum(sw["cpu_s"].values())
        for r in sw["rows"]:
            if "error" in r:
                rows.append(f"| {corner} | c{r['phase']} | {r['skew_ps']:+d} | failed: "
                            f"{r['error'][:60]} | | | | | | |")
                continue
            k = r["codes"]
            rows.append(f"| {corner} | c{r['phase']} | {r['skew_ps']:+d} | "
                        f"{k['t0']} {k['t1']} {k['t2']} {k['t3']} / {k['dcd']} | {r['qec_fail']} | "
                        f"{r['untrained_ps']:.2f} | {r['spread_1010_ps']:.2f} | "
                        f"{r['spread_0101_ps']:.2f} | {r['dcd_before_ps']:+.2f} / "
                        f"{r['dcd_after_ps']:+.2f} | {r['model_spread_1010_ps']:.2f} |")
        rows.append(f"| {corner} | | | CPU {cpu / 60:.0f} min (ngspice, blocks once and 7 "
                    f"cases) | | | | | | |")
    head = ("| corner | phase | skew (ps) | t0 t1 t2 t3 / dcd | qec_fail | untrained (ps) | "
            "1010 (ps) | 0101 (ps) | DCD part before / after (ps) | model 1010 (ps) |\n"
            + "|---" * 10 + "|\n")
    with open(out, "w") as f:
        f.write("UI spread at the DQ pad after QEC and DCD on the model (benches/qec_spread.sp, "
                "make qec-sweep)\n\n" + head + "\n".join(rows) + "\n")
    print(open(out).read())


def main():
    if sys.argv[1:2] == ["qec_table"]:             # no simulation: the sweep's summary
        out = os.path.join(ROOT, "build", "qec", "sweep.md")
        os.makedirs(os.path.dirname(out), exist_ok=True)
        try:
            sweep_table(out)
        except BenchError as e:
            print(f"gigdq.py qec_table: {e}", file=sys.stderr)
            return 1
        return 0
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
