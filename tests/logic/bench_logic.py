"""The logic against the model (cocotb, Icarus): the command bench `logic` (benches/logic.py).

ZQ      at each record's slice chords (model/fixtures/synthetic.json, its chords scaled to the
        ss_hot and ff_cold slice figures, and every tests/logic/records/*.json), and with a
        comparator that never toggles
QEC     30 ps on each phase in turn, both signs; a 2-count replica offset (F3); 30 ps on c1 with
        the trim curve and psdl stage of ss_hot and ff_cold; 30 ps on c1 with the falling-edge
        trim at 0.75 of the rising one (F14); the first read after an enable 30 counts low (F23); a
        skew beyond the trim range
DCD     at the pad through pad_mon: 12.5 ps of rise/fall difference that must move dcd (F8),
        with either sign of the code's effect; the zero of the difference between two codes a
        count apart (F13); a difference beyond the dcd range (F9); pad_mon with a rise/fall
        difference and offset of its own that the swap cancels (F15); a clipped pad reading,
        which re-ranges and is never summed (F19); an ffe write marking dcd stale (F18)
CAL     the replicas 3 counts off the pad in one UI: the replica calibration ends within one
        count at the pad (F17)
modes   power-down and back with written and with trained codes (o_k kept); commands outside
        training
PRBS    the generator's stream; the checker with a flipped bit, a receiver stuck at 0 or at 1

Every case that cannot calibrate must end in its fail flag within the time-out, codes kept.
Scaled records are marked as such in the case's name; their factors come from the block figures
named beside each. $GIGDQ_LOGIC_RECORDS names another folder of records in place of
tests/logic/records (a stand-in under build/ while the committed records are regenerated)."""
import copy
import glob
import json
import os

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, RisingEdge

from harness import (A_CMD, A_CODES, A_PRBS_CHK, A_PRBS_ERR, CMD_CHK_CLEAR, CMD_GEN_RESTART,
                     LIMITS, MISSION, POWER_DOWN, RESET_CODES, ROOT, TRAINING, Lane, gm)

import sys
sys.path.insert(0, os.path.join(ROOT, "benches"))
from prbs import check as prbs_check, prbs7  # noqa: E402

SYNTHETIC = os.path.join(ROOT, "model", "fixtures", "synthetic.json")
RECORDS_DIR = os.path.join(ROOT, os.environ.get("GIGDQ_LOGIC_RECORDS") or
                           os.path.join("tests", "logic", "records"))
RECORDS = sorted(glob.glob(os.path.join(RECORDS_DIR, "*.json")))

# block figures, tt / ss_hot / ff_cold: chords from zq_slice.sp on the redrawn sst_slice (runs of
# 2026-12-21), trim range from the trim bench in periodic operation on the redrawn mux4, the smaller
# edge (signoff run signoff/mux4.toml, 2026-12-22) and dcd span from the predrv bench (2026-12-21,
# the 4-bit predrv; here over the 5-bit dcd's 31 steps, 0.56 to 0.98 ps a code)
CHORD_PU = {"tt": 955.7, "ss_hot": 1111.0, "ff_cold": 835.3}      # sst_slice pu chord, code 16
CHORD_PD = {"tt": 956.1, "ss_hot": 1083.0, "ff_cold": 855.0}      # sst_slice pd chord, code 16
TRIM_RANGE = {"tt": 47.78, "ss_hot": 67.22, "ff_cold": 36.87}     # mux4 trim range
DCD_SPAN = {"tt": 22.48, "ss_hot": 30.24, "ff_cold": 17.50}       # predrv dcd span
MUX_RF = {"ss_hot": 12.5, "ff_cold": 16.4}                        # mux4 rise/fall difference
PSDL_STAGE = {"tt": 2.25, "ss_hot": 2.5, "ff_cold": 2.0}          # architecture: 2.0 to 2.5 ps


def load(path):
    with open(path) as f:
        return json.load(f)


def like(corner, zq=True, trims=True):
    """The synthetic record with its slice chords, trim curve and psdl stage moved to a corner's
    block figures (the edges stay the synthetic ones)."""
    rec = copy.deepcopy(load(SYNTHETIC))
    rec["corner"] = f"synthetic_{corner}_like"
    if zq:
        for side, fig in (("pu", CHORD_PU), ("pd", CHORD_PD)):
            a = np.array(rec["slice"][f"{side}_chord_ohm"]) * fig[corner] / fig["tt"]
            rec["slice"][f"{side}_chord_ohm"] = a.tolist()
    if trims:
        # every path, phase and edge by the same factor: the replica's mean rising code 63 to
        # the corner's trim range
        g = TRIM_RANGE[corner] / np.mean(np.array(rec["trim"]["replica"]["rise_ps"])[:, -1])
        for path in ("main", "replica"):
            for e in ("rise_ps", "fall_ps"):
                rec["trim"][path][e] = (g * np.array(rec["trim"][path][e])).tolist()
        rec["psdl"]["stage_ps"] = PSDL_STAGE[corner]
    return rec


def with_fall_trim(rec, factor):
    """The record with every phase's falling-edge trim at `factor` of its rising-edge trim, on
    both paths."""
    rec = copy.deepcopy(rec)
    rec["corner"] = f"{rec['corner']}_fall_trim_{factor}"
    for path in ("main", "replica"):
        t = rec["trim"][path]
        t["fall_ps"] = (factor * np.array(t["rise_ps"])).tolist()
    return rec


def with_dcd(rec, span_ps, diff_ps, sign=+1):
    """Edges whose fall - rise moves by sign x span_ps from dcd code 0 to 31 (linear about code
    16, the record's own shape scaled) and whose mean fall - rise at code 16 is diff_ps; the
    pad_mon edges move with the pad's."""
    rec = copy.deepcopy(rec)
    for path in ("main", "replica"):
        e = rec["edges"][path]
        r0, f0 = np.array(e["rise_ps"]), np.array(e["fall_ps"])
        own = ((f0 - r0)[:, 31] - (f0 - r0)[:, 0]).mean()
        g = sign * span_ps / own
        r = r0[:, [16]] + g * (r0 - r0[:, [16]])
        f = f0[:, [16]] + g * (f0 - f0[:, [16]])
        f = f + diff_ps - (f[:, 16] - r[:, 16]).mean()
        e["rise_ps"], e["fall_ps"] = r.tolist(), f.tolist()
        if path == "main":
            for sw in (0, 1):
                pm = rec["edges"][f"pm_s{sw}"]
                pm["rise_ps"] = (np.array(pm["rise_ps"]) + r - r0).tolist()
                pm["fall_ps"] = (np.array(pm["fall_ps"]) + f - f0).tolist()
    return rec


def with_pad_mon(rec, out_rise, out_fall, offset_ps):
    """pad_mon's edges from the pad's: out's rising and falling delay and its offset's time shift
    (late on a rising pad at swap 0; at swap 1 out is inverted and the offset changes sign)."""
    rec = copy.deepcopy(rec)
    rec["corner"] = f"{rec['corner']}_pad_mon_{out_fall - out_rise:+g}_{offset_ps:+g}"
    r, f = np.array(rec["edges"]["main"]["rise_ps"]), np.array(rec["edges"]["main"]["fall_ps"])
    rec["edges"]["pm_s0"] = {"rise_ps": (r + out_rise + offset_ps).tolist(),
                             "fall_ps": (f + out_fall - offset_ps).tolist()}
    rec["edges"]["pm_s1"] = {"rise_ps": (r + out_fall - offset_ps).tolist(),
                             "fall_ps": (f + out_rise + offset_ps).tolist()}
    return rec


def with_replica_boundary(rec, k, shift_ps):
    """Replica A and B's edges of phase k (both edges, every dcd code) shift_ps later than the
    pad's relation to them: UI k-1 reads longer on the replicas than at the pad, UI k shorter."""
    rec = copy.deepcopy(rec)
    rec["corner"] = f"{rec['corner']}_replica_b{k}_{shift_ps:+.2f}"
    e = rec["edges"]["replica"]
    for name in ("rise_ps", "fall_ps"):
        a = np.array(e[name])
        a[k] += shift_ps
        e[name] = a.tolist()
    return rec


def zq_cases():
    cases = [("synthetic", load(SYNTHETIC))]
    for corner, off in (("ss_hot", -5.0), ("ff_cold", 8.0)):
        rec = like(corner, trims=False)
        rec["zq_cmp"]["offset_mv"] = off            # made up, of either sign
        cases.append((rec["corner"], rec))
    cases += [(os.path.basename(p), load(p)) for p in RECORDS]
    return cases


ZQ_CASES = zq_cases()


def replica_spread(c, out, skew):
    w = gm.ui_widths_ps(c, [out[f"t{k}"] for k in range(4)], out["dcd"], skew, "replica", +1)
    return max(w) - min(w), w


def dcd_counts(c, out, skew, d):
    """D at dcd code d, as the logic sums it at the pad: one-hot minus one-cold counts of
    pad_mon's pulses over UIs and both swaps, at the trims and pad tap the logic ended with."""
    return gm.pad_dcd_sum(c, [out[f"t{k}"] for k in range(4)], d, skew, out["ptap"])


async def lane_run(dut, c, skew=(0, 0, 0, 0), steps=("qec",), **kw):
    lane = Lane(dut, c, skew_ps=skew, **kw)
    await lane.start()
    out = await lane.run(steps)
    dut._log.info("codes and status: %s", out)
    return lane, out


# ---------------------------------------------------------------- ZQ
@cocotb.test()
@cocotb.parametrize(case=list(range(len(ZQ_CASES))))
async def zq_record(dut, case):
    """ZQ at a record's chords: codes as the search rule gives them on the model's comparator,
    and within one code of the chord that best meets RZQ."""
    name, rec = ZQ_CASES[case]
    dut._log.info("record %s", name)
    c = gm.Corner.load(rec, need=("zq", "qec"))
    _, out = await lane_run(dut, c, steps=("zq",))
    assert not out["zq_fail"], f"{name}: zq_fail"
    assert out["cycles"]["zq"] <= LIMITS["zq"]

    def boundary(side, pu, swap):
        for code in range(32):
            above = gm.zq_cmp(c, side, code if side == "pu" else pu, code, swap) ^ swap
            if above == (1 if side == "pu" else 0):
                return code
        raise AssertionError(f"{name}: the model's comparator never toggles on {side}")

    pu_rule = (boundary("pu", 0, 0) + boundary("pu", 0, 1)) // 2
    best_pu = int(np.argmin(np.abs(c.pu_chord / 4 - c.rzq)))
    pd_rule = (boundary("pd", out["zq_pu"], 0) + boundary("pd", out["zq_pu"], 1)) // 2
    best_pd = int(np.argmin(np.abs(c.pd_chord - c.pu_chord[out["zq_pu"]])))
    dut._log.info("%s: pu %d (rule %d, best chord %d), pd %d (rule %d, best chord %d)", name,
                  out["zq_pu"], pu_rule, best_pu, out["zq_pd"], pd_rule, best_pd)
    assert out["zq_pu"] == pu_rule and out["zq_pd"] == pd_rule
    assert abs(out["zq_pu"] - best_pu) <= 1 and abs(out["zq_pd"] - best_pd) <= 1


@cocotb.test()
@cocotb.parametrize(stuck=[0, 1])
async def zq_comparator_never_toggles(dut, stuck):
    """zq_cmp stuck: zq_fail after 64 steps of the PU side, the reset codes kept, no hang."""
    c = gm.Corner.load(SYNTHETIC)
    _, out = await lane_run(dut, c, steps=("zq",), cmp_stuck=stuck)
    assert out["zq_fail"] and not out["zq_fail_pd"]
    assert (out["zq_pu"], out["zq_pd"]) == (RESET_CODES["zq_pu"], RESET_CODES["zq_pd"])
    assert 63 * 16 < out["cycles"]["zq"] <= LIMITS["zq"]      # the 64th read ends it


# ---------------------------------------------------------------- QEC
def qec_check(c, out, skew, name):
    spread, w = replica_spread(c, out, skew)
    bound = 2 * c.stage_ps + c.trim_step_ps
    main = gm.ui_widths_ps(c, [out[f"t{k}"] for k in range(4)], out["dcd"], skew, "main", +1)
    cocotb.log.info("%s: trims %s tap %d, %d passes, replica UIs %s ps, spread %.2f ps "
                    "(bound %.2f), main-path spread %.2f ps", name,
                    [out[f"t{k}"] for k in range(4)], out["tap"], out["passes"],
                    [round(x, 2) for x in w], spread, bound, max(main) - min(main))
    assert not out["qec_fail_qec"], f"{name}: qec_fail ({out['cause']})"
    assert min(out[f"t{k}"] for k in range(4)) == 0
    assert spread <= bound, f"{name}: spread {spread:.2f} ps above {bound:.2f}"
    assert out["cycles"]["qec"] <= LIMITS["qec"]


@cocotb.test()
@cocotb.parametrize(phase=[0, 1, 2, 3], skew_ps=[30.0, -30.0])
async def qec_skew(dut, phase, skew_ps):
    """30 ps on one phase: QEC converges and the replica UIs lie within two psdl stages and a
    trim step."""
    skew = [0.0] * 4
    skew[phase] = skew_ps
    c = gm.Corner.load(SYNTHETIC)
    _, out = await lane_run(dut, c, skew)
    qec_check(c, out, skew, f"c{phase} {skew_ps:+} ps")


@cocotb.test()
@cocotb.parametrize(offset=[(4.5, 0.0), (0.0, 4.5)])
async def qec_replica_offset(dut, offset):
    """F3: a 2-count offset (4.5 ps) on one replica, 30 ps on c1: A and B summed, it cancels."""
    skew = [0.0, 30.0, 0.0, 0.0]
    c = gm.Corner.load(SYNTHETIC, replica_offset_ps=offset)
    _, out = await lane_run(dut, c, skew)
    qec_check(c, out, skew, f"replica offset {offset}")


@cocotb.test()
@cocotb.parametrize(corner=["ss_hot", "ff_cold"], skew_ps=[30.0, -30.0])
async def qec_corner(dut, corner, skew_ps):
    """30 ps on c1 with a corner's trim range and psdl stage (scaled synthetic record)."""
    skew = [0.0, skew_ps, 0.0, 0.0]
    c = gm.Corner.load(like(corner, zq=False))
    _, out = await lane_run(dut, c, skew)
    qec_check(c, out, skew, f"{corner}-like, c1 {skew_ps:+} ps")


@cocotb.test()
@cocotb.parametrize(case=list(range(len(RECORDS))))
async def qec_record(dut, case):
    """30 ps on c1 at a measured record (tests/logic/records)."""
    skew = [0.0, 30.0, 0.0, 0.0]
    c = gm.Corner.load(RECORDS[case], need=("zq", "qec"))
    _, out = await lane_run(dut, c, skew)
    qec_check(c, out, skew, os.path.basename(RECORDS[case]))


@cocotb.test()
async def qec_fall_trim_three_quarters(dut):
    """Issue 15 (F14): the falling-edge trim at 0.75 of the rising-edge trim on every phase of
    the tt record, 30 ps on c1: QEC still converges and the replica UIs end within one count
    (the other QEC cases' bound: two psdl stages and a trim step)."""
    skew = [0.0, 30.0, 0.0, 0.0]
    tt = [p for p in RECORDS if os.path.basename(p) == "tt.json"]
    assert tt, f"no tt.json in {RECORDS_DIR}"
    c = gm.Corner.load(with_fall_trim(load(tt[0]), 0.75), need=("zq", "qec"))
    _, out = await lane_run(dut, c, skew)
    qec_check(c, out, skew, "tt record, fall trim 0.75 of rise")


def first_trial_sum(c, skew, tap=16):
    """The ranging's first read set: the four one-hot counts through replica A at tap 16, trims
    0, dcd at reset, summed (the successive approximation's first trial against 128)."""
    w = gm.ui_widths_ps(c, [0, 0, 0, 0], RESET_CODES["dcd"], skew, "replica", +1)
    return sum(gm.psdl_count(c, w[k], tap, +1, "A") for k in range(4))


@cocotb.test()
async def qec_first_read_low(dut):
    """F23: the first psdl read after qec_en rises reads 30 counts low. The synthetic line's tap
    step is set so that the ranging's first trial (tap 16) sums 128 to 157 and tap 17 lies
    nearer 128 below it: the ranging's answer is 17, and a low first read not discarded would
    clear the tap's top bit and end at 16. 30 ps on c1: the logic ranges and trains as with no
    low read (the same tap and codes)."""
    skew = [0.0, 30.0, 0.0, 0.0]
    rec = copy.deepcopy(load(SYNTHETIC))
    rec["corner"] = "synthetic_first_read"
    for tap_ps in np.arange(20.0, 35.0, 0.05):
        rec["psdl"]["tap_ps"] = round(float(tap_ps), 2)
        c = gm.Corner.load(rec, need=("zq", "qec"))
        s16, s17 = first_trial_sum(c, skew, 16), first_trial_sum(c, skew, 17)
        if 128 <= s16 < 128 + 30 and s17 < 128 and 128 - s17 < s16 - 128:
            break
    else:
        raise AssertionError("no tap step puts the ranging's answer at tap 17 with the first "
                             "trial's sum at 128 to 157")
    lane, want = await lane_run(dut, c, skew, first_drop=0)
    lane.first_drop, lane.first_reads = 30, []
    out = await lane.run(("qec",))             # QEC starts again from trims 0 and ranges afresh
    assert len(lane.first_reads) == 1 and lane.first_reads[0][0] - lane.first_reads[0][1] == \
        min(lane.first_reads[0][0], 30), f"no low first read was answered: {lane.first_reads}"
    qec_check(c, out, skew,
              f"synthetic line, tap step {rec['psdl']['tap_ps']} ps, first read 30 counts low")
    keys = ["tap"] + [f"t{k}" for k in range(4)]
    assert [out[k] for k in keys] == [want[k] for k in keys], \
        f"codes {[out[k] for k in keys]} against {[want[k] for k in keys]} with no low read"


@cocotb.test()
async def qec_skew_beyond_trim_range(dut):
    """42 ps on c1 against a 36.9 ps trim range (ff_cold-like): qec_fail within the time-out,
    the codes of the smallest spread kept (narrower than with the trims at 0)."""
    skew = [0.0, 42.0, 0.0, 0.0]
    c = gm.Corner.load(like("ff_cold", zq=False))
    _, out = await lane_run(dut, c, skew)
    spread, _ = replica_spread(c, out, skew)
    start, _ = replica_spread(c, {**out, "t0": 0, "t1": 0, "t2": 0, "t3": 0}, skew)
    cocotb.log.info("cause %s, kept spread %.2f ps against %.2f at trims 0", out["cause"],
                    spread, start)
    assert out["qec_fail_qec"], "no qec_fail"
    assert out["cycles"]["qec"] <= LIMITS["qec"]
    assert max(out[f"t{k}"] for k in range(4)) < 63
    assert spread < start


@cocotb.test()
async def qec_skew_beyond_psdl_span(dut):
    """100 ps on c1: every pass clips a count, re-ranging cannot help; qec_fail after the
    re-range limit, the start codes kept, within the time-out."""
    skew = [0.0, 100.0, 0.0, 0.0]
    c = gm.Corner.load(SYNTHETIC)
    _, out = await lane_run(dut, c, skew)
    assert out["qec_fail_qec"] and out["cause"] == "clipped count", out["cause"]
    assert all(out[f"t{k}"] == 0 for k in range(4)) and out["tap"] == RESET_CODES["tap"]
    assert out["cycles"]["qec"] <= LIMITS["qec"]


# ---------------------------------------------------------------- DCD
def dcd_report(c, out, skew):
    """The pad's mean one-hot minus one-cold width at the codes kept (twice its DCD)."""
    trims = [out[f"t{k}"] for k in range(4)]
    hot = gm.ui_widths_ps(c, trims, out["dcd"], skew, "main", 1)
    cold = gm.ui_widths_ps(c, trims, out["dcd"], skew, "main", -1)
    diff = float(np.mean(hot) - np.mean(cold))
    cocotb.log.info("dcd %d, D %d, pad's mean one-hot minus one-cold %.2f ps, cause %s",
                    out["dcd"], out["dsum"], diff, out["cause"])
    return diff


def dcd_step_ps(corner):
    """One dcd code's move of the one-hot less one-cold width: twice the span's step."""
    return 2 * DCD_SPAN[corner] / 31


@cocotb.test()
@cocotb.parametrize(sign=[+1, -1])
async def dcd_moves(dut, sign):
    """F8: 12.5 ps of rise/fall difference (mux4 at ss_hot) with the ss_hot dcd span, either sign
    of a code's effect: dcd moves off 16 and the pad's difference left is under one code's
    worth and a count."""
    rec = with_dcd(like("ss_hot", zq=False), DCD_SPAN["ss_hot"], MUX_RF["ss_hot"], sign)
    c = gm.Corner.load(rec)
    _, out = await lane_run(dut, c, steps=("qec", "dcd"))
    diff = dcd_report(c, out, [0.0] * 4)
    assert not out["qec_fail_qec"] and not out["dcd_fail"], f"fail ({out['cause']})"
    assert out["dcd"] != RESET_CODES["dcd"]
    assert abs(diff) <= dcd_step_ps("ss_hot") / 2 + c.stage_ps, f"{diff:.2f} ps left"
    assert out["cycles"]["dcd"] <= LIMITS["dcd"]


@cocotb.test()
@cocotb.parametrize(sign=[+1, -1])
async def dcd_between_codes(dut, sign):
    """F13: the zero of the pad's one-hot minus one-cold difference midway between codes 17 and
    18, one code moving it by 1.95 ps, about a psdl count, so a count's bin edge lies between
    them: the walk stops at the sign change and keeps the code of the smaller |D| (no cycling,
    no false fail), either sign of a code's effect."""
    g = sign * DCD_SPAN["ss_hot"] / 31
    rec = with_dcd(like("ss_hot", zq=False), DCD_SPAN["ss_hot"], -1.5 * g, sign)
    c = gm.Corner.load(rec)
    _, out = await lane_run(dut, c, steps=("qec", "dcd"))
    dcd_report(c, out, [0.0] * 4)
    assert not out["dcd_fail"], f"dcd_fail ({out['cause']})"
    d = out["dcd"]
    near = {e: dcd_counts(c, out, [0.0] * 4, e) for e in range(max(0, d - 1), min(31, d + 1) + 1)}
    cocotb.log.info("model D about the kept code: %s", near)
    assert near[d] == out["dsum"], "the logic's D is not the model's"
    pair = [e for e in near if e != d and (near[e] == 0 or (near[e] > 0) != (near[d] > 0))]
    assert pair, "no sign change next to the kept code"
    assert all(abs(near[d]) <= abs(near[e]) for e in pair)
    assert out["cycles"]["dcd"] <= LIMITS["dcd"]


@cocotb.test()
async def dcd_beyond_range(dut):
    """F9: 16.4 ps of rise/fall difference (mux4 at ff_cold) against the ff_cold dcd span of
    17.5 ps (+-8.75 ps about code 16): the walk ends at code 0 with qec_fail and its cause, the
    code of the smallest |D| (0) kept, within the time-out."""
    rec = with_dcd(like("ff_cold", zq=False), DCD_SPAN["ff_cold"], MUX_RF["ff_cold"], +1)
    c = gm.Corner.load(rec)
    _, out = await lane_run(dut, c, steps=("qec", "dcd"))
    dcd_report(c, out, [0.0] * 4)
    assert out["dcd_fail"] and int(dut.qec_fail.value)
    assert out["cause"] == "dcd at 0 or 31", out["cause"]
    assert out["dcd"] == 0
    every = {e: abs(dcd_counts(c, out, [0.0] * 4, e)) for e in range(32)}
    assert every[0] == min(every.values()) and out["dsum"] == dcd_counts(c, out, [0.0] * 4, 0)
    assert out["cycles"]["dcd"] <= LIMITS["dcd"]


@cocotb.test()
async def dcd_pad_mon_offset(dut):
    """F15, F19: pad_mon with 20 ps of rise/fall difference of its own (out falls 20 ps later
    than it rises) and an offset worth 4 ps at the pad's edges, on the dcd_moves case (sign +1):
    the swap cancels both, so dcd ends within one code of the same case with an ideal
    pad_mon."""
    base = with_dcd(like("ss_hot", zq=False), DCD_SPAN["ss_hot"], MUX_RF["ss_hot"], +1)
    ideal = gm.Corner.load(with_pad_mon(base, 150.0, 150.0, 0.0))
    own = gm.Corner.load(with_pad_mon(base, 150.0, 170.0, 4.0))
    lane, want = await lane_run(dut, ideal, steps=("qec", "dcd"))
    dcd_report(ideal, want, [0.0] * 4)
    lane.c = own
    await lane.write(A_CODES["dcd"], RESET_CODES["dcd"])
    out = await lane.run(("dcd",))
    diff = dcd_report(own, out, [0.0] * 4)
    cocotb.log.info("dcd %d with pad_mon's own difference, %d with an ideal pad_mon",
                    out["dcd"], want["dcd"])
    assert not out["dcd_fail"] and not want["dcd_fail"], out["cause"]
    assert abs(out["dcd"] - want["dcd"]) <= 1
    assert abs(diff) <= dcd_step_ps("ss_hot") + own.stage_ps, f"{diff:.2f} ps left"


@cocotb.test()
async def dcd_clipped_pad_reading(dut):
    """F19: one pad reading of the first D measurement reads 64 (clipped): the logic re-ranges
    (seven more ranging measurements), never sums it, and ends on the code and D of the same
    run without the clipped reading; that D is the model's at the code kept."""
    rec = with_dcd(like("ss_hot", zq=False), DCD_SPAN["ss_hot"], MUX_RF["ss_hot"], +1)
    c = gm.Corner.load(rec)
    lane, _ = await lane_run(dut, c, steps=("qec",))
    await lane.set_mode(TRAINING)
    n0 = lane.pad_reads
    await lane.train("dcd")
    want = await lane.codes()
    want.update(await lane.status())
    plain = lane.pad_reads - n0
    await lane.write(A_CODES["dcd"], RESET_CODES["dcd"])
    first_d = 1 + 7 * 16 + 5                     # warm-up, ranging, the 5th of the first D
    lane.pm_clip = {lane.pad_reads + first_d}
    n1 = lane.pad_reads
    await lane.train("dcd")
    await lane.set_mode(MISSION)
    out = await lane.codes()
    out.update(await lane.status())
    clipped = lane.pad_reads - n1
    cocotb.log.info("pad reads %d without the clipped reading, %d with it; dcd %d / %d, D %d / "
                    "%d", plain, clipped, want["dcd"], out["dcd"], want["dsum"], out["dsum"])
    assert not lane.errors, lane.errors[:3]
    assert not out["dcd_fail"], out["cause"]
    assert clipped == plain + 16 + 7 * 16, "no re-range after the clipped reading"
    assert (out["dcd"], out["dsum"]) == (want["dcd"], want["dsum"])
    assert out["dsum"] == dcd_counts(c, out, [0.0] * 4, out["dcd"])


@cocotb.test()
async def dcd_stale_after_ffe_write(dut):
    """F18: DCD trained, then a write to ffe sets dcd_stale in STATUS; DCD again at that ffe
    clears it; an ffe write refused while training runs marks nothing."""
    c = gm.Corner.load(SYNTHETIC)
    lane, out = await lane_run(dut, c, steps=("qec", "dcd"))
    assert not out["dcd_stale"]
    await lane.write(A_CODES["ffe"], 3)
    st = await lane.status()
    assert st["dcd_stale"], "an ffe write left dcd fresh"
    out = await lane.run(("dcd",))
    assert not out["dcd_stale"] and out["ffe"] == 3
    await lane.set_mode(TRAINING)
    await lane.write(A_CMD, 0x04)
    for _ in range(3):
        await RisingEdge(dut.clk125)
    assert int(dut.busy.value)
    await lane.write(A_CODES["ffe"], 5)
    await FallingEdge(dut.busy)
    st = await lane.status()
    assert not st["dcd_stale"] and (await lane.codes())["ffe"] == 3


# ---------------------------------------------------------------- replica calibration
def pad_phase_spread(c, out, skew):
    """The pad's UI widths' phase part (mean of the one-hot and one-cold widths), max - min."""
    trims = [out[f"t{k}"] for k in range(4)]
    hot = gm.ui_widths_ps(c, trims, out["dcd"], skew, "main", 1)
    cold = gm.ui_widths_ps(c, trims, out["dcd"], skew, "main", -1)
    ph = [0.5 * (h + k) for h, k in zip(hot, cold)]
    return max(ph) - min(ph), ph


@cocotb.test()
async def qec_cal_replicas_off_pad(dut):
    """F17: the replicas read UI 1 three counts (3 x 2.25 ps) longer and UI 2 three shorter
    than the pad does (boundary 2 late on both replicas), 30 ps on c1: QEC on the replicas and
    DCD at the pad leave the pad's four counts more than one count apart (the synthetic
    replicas' own trim response adds to it); CAL stores o_1 < 0 < o_2 and the pad's counts end
    within one count (4 readings summed: spread <= 4), the pad's phase part within one psdl
    stage and a trim step."""
    skew = [0.0, 30.0, 0.0, 0.0]
    c = gm.Corner.load(with_replica_boundary(load(SYNTHETIC), 2, 3 * 2.25))
    lane, before = await lane_run(dut, c, skew, steps=("qec", "dcd"))
    b_spread, b_ph = pad_phase_spread(c, before, skew)
    b_pad = gm.pad_counts(c, [before[f"t{k}"] for k in range(4)], before["dcd"], skew,
                          before["ptap"])
    out = await lane.run(("cal",))
    spread, ph = pad_phase_spread(c, out, skew)
    pad = gm.pad_counts(c, [out[f"t{k}"] for k in range(4)], out["dcd"], skew, out["ptap"])
    o = [out[f"o{k}"] for k in range(4)]
    cocotb.log.info("before CAL: pad counts %s, phase part %s ps (spread %.2f); after: trims %s, "
                    "o_k %s, pad counts %s (logic's spread %d), phase part %s ps (spread %.2f)",
                    b_pad, [round(x, 2) for x in b_ph], b_spread,
                    [out[f"t{k}"] for k in range(4)], o, pad, out["pad_spread"],
                    [round(x, 2) for x in ph], spread)
    assert not out["qec_fail_qec"] and not out["cal_fail"] and out["cal_done"], out["cause"]
    assert max(b_pad) - min(b_pad) > 4, "the case puts no pad spread in front of CAL"
    assert o[1] < 0 < o[2] and abs(sum(o)) <= 2, f"o_k {o}"
    assert out["pad_spread"] == max(pad) - min(pad)
    assert out["pad_spread"] <= 4, f"pad counts {pad}"
    assert spread <= c.stage_ps + c.trim_step_ps, f"pad phase spread {spread:.2f} ps"
    assert out["cycles"]["cal"] <= LIMITS["cal"]


@cocotb.test()
@cocotb.parametrize(case=list(range(len(RECORDS))))
async def dcd_cal_record(dut, case):
    """The lane's training order at a measured record, 30 ps on c1: QEC, DCD at the pad and CAL
    end with no fail flag (F9), the pad's counts within one count (4 readings summed) and the
    pad's one-hot less one-cold width within a dcd step and a psdl stage; each command's first
    read (the record's warm-up drop, F23) answered low and discarded."""
    skew = [0.0, 30.0, 0.0, 0.0]
    c = gm.Corner.load(RECORDS[case], need=("zq", "qec"))
    lane, out = await lane_run(dut, c, skew, steps=("qec", "dcd", "cal"))
    assert len(lane.first_reads) == 3, f"first reads {lane.first_reads}"
    diff = dcd_report(c, out, skew)
    spread, ph = pad_phase_spread(c, out, skew)
    cocotb.log.info("%s: trims %s, dcd %d, o_k %s, pad spread %d counts, phase part %s ps "
                    "(spread %.2f)", os.path.basename(RECORDS[case]),
                    [out[f"t{k}"] for k in range(4)], out["dcd"],
                    [out[f"o{k}"] for k in range(4)], out["pad_spread"],
                    [round(x, 2) for x in ph], spread)
    assert not (out["qec_fail_qec"] or out["dcd_fail"] or out["cal_fail"]), out["cause"]
    assert out["pad_spread"] <= 4
    step = float(np.abs(np.diff(c.edges["main"][+1][1] - c.edges["main"][+1][0])).max())
    assert abs(diff) <= 2 * step + c.stage_ps, f"{diff:.2f} ps left"
    for k in ("dcd", "cal"):
        assert out["cycles"][k] <= LIMITS[k]


# ---------------------------------------------------------------- modes
CODES_WRITTEN = {"vref": 33, "ffe": 5, "dly": 7, "zq_pu": 21, "zq_pd": 11, "t0": 3, "t1": 17,
                 "t2": 29, "t3": 62, "dcd": 27, "tap": 9, "o0": -7, "o1": 12, "o2": -511,
                 "o3": 300, "ptap": 22}


PORT_CODES = [n for n in A_CODES if n not in ("o0", "o1", "o2", "o3", "ptap")]


async def ports(dut):
    return {n: int(getattr(dut, n).value) for n in PORT_CODES}


async def power_down_and_back(dut, lane, codes):
    at_ports = {n: codes[n] for n in PORT_CODES}
    before = await ports(dut)
    assert before == at_ports, f"ports {before} against registers {codes}"
    await lane.set_mode(POWER_DOWN)
    for _ in range(4):
        await RisingEdge(dut.clk125)
    en = {n: int(getattr(dut, n).value) for n in ("tx_en", "clk_en", "zq_en", "qec_en")}
    assert not any(en.values()), f"enables in power-down: {en}"
    held, gated = int(dut.d.value), 0
    for _ in range(64):
        await RisingEdge(dut.ld)
        gated += int(dut.u_logic.gclk.value) + int(dut.u_logic.gld.value)
        assert int(dut.d.value) == held, "d moved in power-down"
    assert gated == 0, "a gated clock ran in power-down"
    await lane.write(A_CMD, 0x01)
    assert (await lane.status())["refused"], "a command was taken in power-down"
    assert await lane.codes() == codes and await ports(dut) == at_ports
    await lane.set_mode(MISSION)
    for _ in range(4):
        await RisingEdge(dut.clk125)
    assert int(dut.tx_en.value) and int(dut.clk_en.value)
    assert await lane.codes() == codes and await ports(dut) == at_ports
    bits = []
    for _ in range(48):
        await RisingEdge(dut.ld)
        v = int(dut.d.value)
        bits += [(v >> i) & 1 for i in range(8)]
    errors, checked, locked = prbs_check(bits[16:])
    assert locked and errors == 0 and checked > 300, (errors, checked, locked)


@cocotb.test()
async def power_down_written_codes(dut):
    """Every code written, power-down (enables low, clocks gated, d held, commands refused), and
    back to mission: every code the same, the PRBS stream clean again."""
    lane = Lane(dut, gm.Corner.load(SYNTHETIC))
    await lane.start()
    for n, v in CODES_WRITTEN.items():
        await lane.write(A_CODES[n], v)
    assert await lane.codes() == CODES_WRITTEN
    await power_down_and_back(dut, lane, CODES_WRITTEN)


@cocotb.test()
async def power_down_trained_codes(dut):
    """ZQ, QEC (30 ps on c2), DCD at the pad and CAL trained with the replicas off the pad at
    boundary 2, power-down and back: every trained code kept, o_k with them."""
    c = gm.Corner.load(with_replica_boundary(load(SYNTHETIC), 2, 3 * 2.25))
    lane = Lane(dut, c, skew_ps=(0, 0, 30, 0))
    await lane.start()
    out = await lane.run(("zq", "qec", "dcd", "cal"), regs={"ffe": 3})
    assert not (out["zq_fail"] or out["qec_fail_qec"] or out["dcd_fail"] or out["cal_fail"]), out
    codes = {n: out[n] for n in A_CODES}
    assert codes["ffe"] == 3 and codes["t2"] == 0 and codes["dcd"] != RESET_CODES["dcd"]
    assert any(codes[f"o{k}"] for k in range(4)), "CAL left every o_k at 0"
    await power_down_and_back(dut, lane, codes)


@cocotb.test()
async def command_rules(dut):
    """A command outside training mode is refused; while training runs, code and mode writes are
    ignored."""
    lane = Lane(dut, gm.Corner.load(SYNTHETIC), skew_ps=(0, 30, 0, 0))
    await lane.start()
    await lane.write(A_CMD, 0x02)
    assert (await lane.status())["refused"] and not int(dut.busy.value)
    await lane.set_mode(TRAINING)
    await lane.write(A_CMD, 0x02)
    for _ in range(3):
        await RisingEdge(dut.clk125)
    assert int(dut.busy.value)
    await lane.write(A_CODES["t1"], 50)
    await lane.write(A_CODES["vref"], 7)
    await lane.set_mode(POWER_DOWN)
    await lane.write(A_CMD, 0x01)
    st = await lane.status()
    assert st["refused"] and int(dut.busy.value) and int(dut.qec_en.value)
    assert (await lane.codes())["vref"] == RESET_CODES["vref"]
    await FallingEdge(dut.busy)
    st = await lane.status()
    assert st["qec_done"] and not st["qec_fail_qec"]
    assert (await lane.read(0)) & 3 == TRAINING


# ---------------------------------------------------------------- PRBS
async def feed(dut, lane, bits):
    """bits to the checker, 16 a clk125 cycle, bit 0 first; returns (errors, checked, locked)."""
    await lane.write(A_CMD, CMD_CHK_CLEAR)
    for i in range(0, len(bits) - 15, 16):
        await FallingEdge(dut.clk125)
        dut.rx_word.value = sum(b << j for j, b in enumerate(bits[i:i + 16]))
        dut.rx_valid.value = 1
    await FallingEdge(dut.clk125)
    dut.rx_valid.value = 0
    return (await lane.read(A_PRBS_ERR), await lane.read(A_PRBS_CHK),
            (await lane.status())["prbs_locked"])


@cocotb.test()
async def prbs_generator(dut):
    """The generator's stream on d[7:0] (bit 0 first) is PRBS7 from its seed: the Python checker
    locks with no errors, and it matches prbs7() after alignment."""
    lane = Lane(dut, gm.Corner.load(SYNTHETIC))
    await lane.start()
    await lane.write(A_CMD, CMD_GEN_RESTART)
    bits = []
    for _ in range(72):
        await RisingEdge(dut.ld)
        v = int(dut.d.value)
        bits += [(v >> i) & 1 for i in range(8)]
    start = next((i for i in range(64) if bits[i:i + 512] == prbs7(512)), None)
    assert start is not None, "the stream after a restart is not prbs7() from its seed"
    errors, checked, locked = prbs_check(bits[start:])
    assert locked and errors == 0 and checked >= 512 - 7, (errors, checked, locked)


@cocotb.test()
async def prbs_checker_flipped_bit(dut):
    """A clean PRBS7 stream reads no errors; one flipped bit reads 3 (the bit and the two
    predictions that use it), as benches/prbs.py counts."""
    lane = Lane(dut, gm.Corner.load(SYNTHETIC))
    await lane.start()
    bits = prbs7(480)
    errors, checked, locked = await feed(dut, lane, bits)
    assert (errors, checked, locked) == (0, 480 - 7, 1), (errors, checked, locked)
    bits[200] ^= 1
    errors, checked, locked = await feed(dut, lane, bits)
    assert (errors, checked) == prbs_check(bits)[:2] and errors == 3, (errors, checked)


@cocotb.test()
async def prbs_checker_stuck(dut):
    """Second round, case 1: a receiver stuck at 0 never locks (nothing checked), stuck at 0
    after lock counts errors, stuck at 1 reads every bit wrong."""
    lane = Lane(dut, gm.Corner.load(SYNTHETIC))
    await lane.start()
    errors, checked, locked = await feed(dut, lane, [0] * 480)
    assert (errors, checked, locked) == (0, 0, 0), (errors, checked, locked)
    bits = prbs7(64) + [0] * 416
    got = await feed(dut, lane, bits)
    assert got == prbs_check(bits) and got[0] > 300, got
    bits = [1] * 480
    got = await feed(dut, lane, bits)
    assert got == prbs_check(bits) and got[0] == got[1], got
