"""The logic against the model (cocotb, Icarus): the command bench `logic` (benches/logic.py).

ZQ      at each record's slice chords (model/fixtures/synthetic.json, its chords scaled to the
        ss_hot and ff_cold slice figures, and every tests/logic/records/*.json), and with a
        comparator that never toggles
QEC     30 ps on each phase in turn, both signs; a 2-count replica offset (F3); 30 ps on c1 with
        the trim curve and psdl stage of ss_hot and ff_cold; 30 ps on c1 with the falling-edge
        trim at 0.75 of the rising one (F14); the first read after an enable 30 counts low (F23); a
        skew beyond the trim range
DCD     12.5 ps of rise/fall difference that must move dcd (F8), with either sign of the code's
        effect; the zero of the difference between two codes a count apart (F13); a difference
        beyond the dcd range (F9)
modes   power-down and back with written and with trained codes; commands outside training
PRBS    the generator's stream; the checker with a flipped bit, a receiver stuck at 0 or at 1

Every case that cannot calibrate must end in its fail flag within the time-out, codes kept.
Scaled records are marked as such in the case's name; their factors come from the block figures
named beside each."""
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
RECORDS = sorted(glob.glob(os.path.join(ROOT, "tests", "logic", "records", "*.json")))

# block figures, tt / ss_hot / ff_cold: chords from zq_slice.sp on the redrawn sst_slice (runs of
# 2026-12-21), trim range from the trim bench in periodic operation on the redrawn mux4, the smaller
# edge (signoff run signoff/mux4.toml, 2026-12-22) and dcd span from the predrv bench (2026-12-21)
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
    """Edges whose fall - rise moves by sign x span_ps from dcd code 0 to 15 (linear about code
    8, the record's own shape scaled) and whose mean fall - rise at code 8 is diff_ps."""
    rec = copy.deepcopy(rec)
    for path in ("main", "replica"):
        e = rec["edges"][path]
        r, f = np.array(e["rise_ps"]), np.array(e["fall_ps"])
        own = ((f - r)[:, 15] - (f - r)[:, 0]).mean()
        g = sign * span_ps / own
        r = r[:, [8]] + g * (r - r[:, [8]])
        f = f[:, [8]] + g * (f - f[:, [8]])
        f = f + diff_ps - (f[:, 8] - r[:, 8]).mean()
        e["rise_ps"], e["fall_ps"] = r.tolist(), f.tolist()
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
    """D at dcd code d, as the logic sums it: one-hot minus one-cold counts over UIs and
    replicas, two reads each, at the trims and tap the logic ended with."""
    trims = [out[f"t{k}"] for k in range(4)]
    total = 0
    for pol in (+1, -1):
        w = gm.ui_widths_ps(c, trims, d, skew, "replica", pol)
        for k in range(4):
            for rep in "AB":
                total += pol * 2 * gm.psdl_count(c, w[k], out["tap"], pol, rep)
    return total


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
    assert tt, "no tests/logic/records/tt.json"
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
    hot = gm.ui_widths_ps(c, [out[f"t{k}"] for k in range(4)], out["dcd"], skew, "replica", 1)
    cold = gm.ui_widths_ps(c, [out[f"t{k}"] for k in range(4)], out["dcd"], skew, "replica", -1)
    diff = float(np.mean(hot) - np.mean(cold))
    cocotb.log.info("dcd %d, D %d, mean one-hot minus one-cold %.2f ps, cause %s", out["dcd"],
                    out["dsum"], diff, out["cause"])
    return diff


@cocotb.test()
@cocotb.parametrize(sign=[+1, -1])
async def dcd_moves(dut, sign):
    """F8: 12.5 ps of rise/fall difference (mux4 at ss_hot) with the ss_hot dcd span, either sign
    of a code's effect: dcd moves off 8 and the difference left is under one code's worth."""
    rec = with_dcd(like("ss_hot", zq=False), DCD_SPAN["ss_hot"], MUX_RF["ss_hot"], sign)
    c = gm.Corner.load(rec)
    _, out = await lane_run(dut, c, steps=("qec", "dcd"))
    diff = dcd_report(c, out, [0.0] * 4)
    step = 2 * DCD_SPAN["ss_hot"] / 15
    assert not out["qec_fail_qec"] and not out["dcd_fail"], f"fail ({out['cause']})"
    assert out["dcd"] != 8
    assert abs(diff) <= step / 2 + c.stage_ps, f"{diff:.2f} ps left"
    assert out["cycles"]["dcd"] <= LIMITS["dcd"]


@cocotb.test()
@cocotb.parametrize(sign=[+1, -1])
async def dcd_between_codes(dut, sign):
    """F13: the zero of the one-hot minus one-cold difference midway between codes 9 and 10, one
    code moving it by 3.9 ps, more than a psdl count, so a count's bin edge lies between them:
    the walk stops at the sign change and keeps the code of the smaller |D| (no cycling, no
    false fail), either sign of a code's effect."""
    g = sign * DCD_SPAN["ss_hot"] / 15
    rec = with_dcd(like("ss_hot", zq=False), DCD_SPAN["ss_hot"], -1.5 * g, sign)
    c = gm.Corner.load(rec)
    _, out = await lane_run(dut, c, steps=("qec", "dcd"))
    dcd_report(c, out, [0.0] * 4)
    assert not out["dcd_fail"], f"dcd_fail ({out['cause']})"
    d = out["dcd"]
    near = {e: dcd_counts(c, out, [0.0] * 4, e) for e in range(max(0, d - 1), min(15, d + 1) + 1)}
    cocotb.log.info("model D about the kept code: %s", near)
    assert near[d] == out["dsum"], "the logic's D is not the model's"
    pair = [e for e in near if e != d and (near[e] == 0 or (near[e] > 0) != (near[d] > 0))]
    assert pair, "no sign change next to the kept code"
    assert all(abs(near[d]) <= abs(near[e]) for e in pair)
    assert out["cycles"]["dcd"] <= LIMITS["dcd"]


@cocotb.test()
async def dcd_beyond_range(dut):
    """F9: 16.4 ps of rise/fall difference (mux4 at ff_cold) against the ff_cold dcd span of
    17.3 ps: the walk ends at code 0 with qec_fail, that code kept, within the time-out."""
    rec = with_dcd(like("ff_cold", zq=False), DCD_SPAN["ff_cold"], MUX_RF["ff_cold"], +1)
    c = gm.Corner.load(rec)
    _, out = await lane_run(dut, c, steps=("qec", "dcd"))
    dcd_report(c, out, [0.0] * 4)
    assert out["dcd_fail"] and int(dut.qec_fail.value)
    assert out["dcd"] == 0
    assert out["cycles"]["dcd"] <= LIMITS["dcd"]


# ---------------------------------------------------------------- modes
CODES_WRITTEN = {"vref": 33, "ffe": 5, "dly": 7, "zq_pu": 21, "zq_pd": 11, "t0": 3, "t1": 17,
                 "t2": 29, "t3": 62, "dcd": 13, "tap": 9}


async def ports(dut):
    return {n: int(getattr(dut, n).value) for n in A_CODES}


async def power_down_and_back(dut, lane, codes):
    before = await ports(dut)
    assert before == codes, f"ports {before} against registers {codes}"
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
    assert await lane.codes() == codes and await ports(dut) == codes
    await lane.set_mode(MISSION)
    for _ in range(4):
        await RisingEdge(dut.clk125)
    assert int(dut.tx_en.value) and int(dut.clk_en.value)
    assert await lane.codes() == codes and await ports(dut) == codes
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
    """ZQ, QEC (30 ps on c2) and DCD trained, power-down and back: every trained code kept."""
    lane = Lane(dut, gm.Corner.load(SYNTHETIC), skew_ps=(0, 0, 30, 0))
    await lane.start()
    out = await lane.run(("zq", "qec", "dcd"), regs={"ffe": 3})
    assert not (out["zq_fail"] or out["qec_fail_qec"] or out["dcd_fail"]), out
    codes = {n: out[n] for n in A_CODES}
    assert codes["ffe"] == 3 and codes["t2"] == 0 and codes["dcd"] != 8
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
