"""Training entry for the orchestrator (briefs/interfaces.md):

    from tests.logic.train import run_training
    codes = run_training(record_path, workdir, steps=("zq",), skew_ps=(0, 0, 0, 0),
                         regs={"ffe": 3})

runs the RTL (rtl/) in Icarus through cocotb's runner, with the model (model/) answering zq_cmp
and the psdl's count for the record, in workdir (its own build, so runs can go side by side).
regs are written before training (names as in the returned dict); steps run in order, each a
command in training mode (none: the registers are only written and read back), then the logic
returns to mission. Steps: zq, qec, dcd (at the pad), cal (the replica calibration at the pad).
Returns every code the register block holds (vref, ffe, dly, zq_pu, zq_pd, t0..t3, dcd, tap,
ptap, o0..o3) with the status: zq_fail, qec_fail (QEC, DCD or CAL, as the architecture names
it), dcd_fail, cal_fail, dcd_stale, cause, passes, spread, dsum, pad_spread and the clk125
cycles each step took. A training that fails its calibration returns with its fail flag set and
its codes kept; a simulation that fails, or a step that outruns its time-out,
raises RuntimeError. A missing or garbled record raises the model's ModelInputError."""
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

import sim  # noqa: E402

CODE_NAMES = ("vref", "ffe", "dly", "zq_pu", "zq_pd", "t0", "t1", "t2", "t3", "dcd", "tap",
              "ptap", "o0", "o1", "o2", "o3")
STEPS = ("zq", "qec", "dcd", "cal")


def need_of(steps):
    """The record's parts a training needs (model.Corner.load): ZQ the slice curves and the
    comparator, QEC, DCD and CAL the per-edge trims, edges (with pad_mon's) and psdl."""
    need = []
    if "zq" in steps:
        need.append("zq")
    if "qec" in steps or "dcd" in steps or "cal" in steps:
        need.append("qec")
    return tuple(need)


def run_training(record_path, workdir, steps=("zq",), skew_ps=(0, 0, 0, 0), regs=None):
    from model import gigdq_model as gm
    steps = tuple(steps)
    gm.Corner.load(record_path, need=need_of(steps))   # ModelInputError before any simulation
    bad = [s for s in steps if s not in STEPS]
    if bad:
        raise ValueError(f"steps must be drawn from {STEPS}, got {steps}")
    regs = dict(regs or {})
    bad = [n for n in regs if n not in CODE_NAMES]
    if bad:
        raise ValueError(f"unknown registers {bad}; known: {CODE_NAMES}")
    if len(skew_ps) != 4:
        raise ValueError("skew_ps holds one value a phase (4)")
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    out_path = os.path.join(workdir, "training.json")
    if os.path.exists(out_path):
        os.remove(out_path)
    cfg = {"record": os.path.abspath(record_path) if isinstance(record_path, str) else record_path,
           "steps": list(steps), "skew_ps": [float(s) for s in skew_ps],
           "regs": {n: int(v) for n, v in regs.items()}, "out": out_path}
    cfg_path = os.path.join(workdir, "training_in.json")
    with open(cfg_path, "w") as f:
        json.dump(cfg, f)
    results = sim.run("train_cocotb", workdir, env={"GIGDQ_TRAIN": cfg_path})
    tests, failures, rows = sim.tally(results)
    if tests != 1 or failures or not os.path.exists(out_path):
        why = rows[0][2] if rows else "no test ran"
        raise RuntimeError(f"training {steps} failed in simulation ({workdir}/sim.log): {why}")
    with open(out_path) as f:
        out = json.load(f)
    codes = {n: out[n] for n in CODE_NAMES}
    codes.update(zq_fail=out["zq_fail"],
                 qec_fail=out["qec_fail_qec"] | out["dcd_fail"] | out["cal_fail"],
                 dcd_fail=out["dcd_fail"], cal_fail=out["cal_fail"], dcd_stale=out["dcd_stale"],
                 cause=out["cause"], passes=out["passes"], spread=out["spread"],
                 dsum=out["dsum"], pad_spread=out["pad_spread"], cycles=out["cycles"])
    print(f"logic training {'+'.join(steps) or 'none (register write)'} on {record_path} (Icarus, {workdir}): "
          + ", ".join(f"{n} {codes[n]}" for n in CODE_NAMES)
          + f"; zq_fail {codes['zq_fail']}, qec_fail {codes['qec_fail']} ({codes['cause']})",
          flush=True)
    return codes
