import copy
import json
import math
import os

import numpy as np
import pytest
from scipy.stats import norm

from model import gigdq_model as gm

FIXTURE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model", "fixtures",
                       "synthetic.json")


@pytest.fixture(scope="module")
def rec():
    with open(FIXTURE) as f:
        return json.load(f)


@pytest.fixture(scope="module")
def c(rec):
    return gm.Corner.load(rec)


def test_fixture_is_named_synthetic(rec, c):
    assert rec["synthetic"] is True and "SYNTHETIC" in rec["note"]
    assert gm.Corner.load(FIXTURE).name == "tt"


# ---------------------------------------------------------------- ZQ
def first_flip(seq):
    return next(i for i in range(1, len(seq)) if seq[i] != seq[i - 1])


def test_zq_pu_flips_where_chord_crosses_960(rec):
    r = copy.deepcopy(rec)
    r["zq_cmp"]["offset_mv"] = 0.0
    c0 = gm.Corner.load(r)
    cross = int(np.argmax(np.array(r["slice"]["pu_chord_ohm"]) < 960.0))
    for swap in (0, 1):
        seq = [gm.zq_cmp(c0, "pu", p, 0, swap) ^ swap for p in range(32)]
        assert first_flip(seq) == cross
        assert seq[cross] == 1 and seq[cross - 1] == 0   # pu above the toggle reads "too high"


def test_zq_pd_flips_where_pd_chord_crosses_pu_chord(rec):
    r = copy.deepcopy(rec)
    r["zq_cmp"]["offset_mv"] = 0.0
    c0 = gm.Corner.load(r)
    pu = 16
    cross = int(np.argmax(np.array(r["slice"]["pd_chord_ohm"]) < r["slice"]["pu_chord_ohm"][pu]))
    seq = [gm.zq_cmp(c0, "pd", pu, p, 0) for p in range(32)]
    assert first_flip(seq) == cross
    assert seq[cross - 1] == 1 and seq[cross] == 0       # pd below the toggle reads "too low"


def test_zq_measured_polarity_inverts_the_decision(rec):
    r = copy.deepcopy(rec)
    r["zq_cmp"]["offset_mv"] = 0.0
    c0 = gm.Corner.load(r)
    r["zq_cmp"].update(polarity=-1, polarity_s1=+1)          # a comparator wired the other way
    c1 = gm.Corner.load(r)
    for swap in (0, 1):
        for p in (0, 10, 31):
            assert gm.zq_cmp(c1, "pu", p, 0, swap) == 1 - gm.zq_cmp(c0, "pu", p, 0, swap)


def test_zq_swap_threshold_from_the_record(rec):
    r = copy.deepcopy(rec)
    r["zq_cmp"].update(offset_mv=0.0, offset_s1_mv=-50.0)     # swap 1 turns 50 mV low
    c0 = gm.Corner.load(r)
    pu = [gm.zq_cmp(c0, "pu", p, 0, 1) for p in range(32)]
    v = [r["vddq"] * 240 / (240 + x / 4) - r["vddq"] / 2 for x in r["slice"]["pu_chord_ohm"]]
    assert pu == [int(1e3 * x < -50.0) for x in v]


def test_partial_record_serves_zq_and_refuses_the_eye(rec):
    r = {k: copy.deepcopy(v) for k, v in rec.items() if k not in ("trim", "edges", "psdl",
                                                                    "pulse", "codes")}
    with pytest.raises(gm.ModelInputError, match="trim"):
        gm.Corner.load(r)
    c0 = gm.Corner.load(r, need=("zq",))
    assert gm.zq_cmp(c0, "pu", 31, 0, 0) in (0, 1)
    with pytest.raises(gm.ModelInputError, match="eye part"):
        gm.pattern_eye(c0, 32, 0)
    with pytest.raises(gm.ModelInputError, match="qec part"):
        gm.ui_widths_ps(c0, (0, 0, 0, 0), 8, (0, 0, 0, 0))


def test_zq_offset_moves_the_flip_and_swap_moves_it_back(rec):
    flips = {}
    for off in (0.0, 15.0):
        r = copy.deepcopy(rec)
        r["zq_cmp"]["offset_mv"] = off
        cc = gm.Corner.load(r)
        for swap in (0, 1):
            flips[off, swap] = first_flip([gm.zq_cmp(cc, "pu", p, 0, swap) for p in range(32)])
    assert flips[0.0, 0] == flips[0.0, 1]
    assert flips[15.0, 0] > flips[0.0, 0] > flips[15.0, 1]   # +offset: later flip at swap 0
    # the average of the two swapped codes lands within a code of the offset-free toggle
    assert abs((flips[15.0, 0] + flips[15.0, 1]) / 2 - flips[0.0, 0]) <= 1


def test_zq_bad_arguments(c):
    for args in (("pu", 32, 0, 0), ("pu", 0, -1, 0), ("pu", 0, 0, 2), ("up", 0, 0, 0)):
        with pytest.raises(ValueError):
            gm.zq_cmp(c, *args)


# ---------------------------------------------------------------- UI widths and the psdl
def test_ui_widths_reproduce_the_equations(c, rec):
    trims, d, skew = [3, 0, 17, 60], 5, [0.0, 30.0, -4.0, 2.5]
    for path in ("main", "replica"):
        rise, fall = rec["edges"][path]["rise_ps"], rec["edges"][path]["fall_ps"]
        tr, tf = rec["trim"][path]["rise_ps"], rec["trim"][path]["fall_ps"]
        hot = gm.ui_widths_ps(c, trims, d, skew, path=path, pol=+1)
        cold = gm.ui_widths_ps(c, trims, d, skew, path=path, pol=-1)
        for k in range(4):
            j = (k + 1) % 4
            want_hot = 500 + (skew[j] + tf[j][trims[j]] + fall[j][d]) \
                - (skew[k] + tr[k][trims[k]] + rise[k][d])
            want_cold = 500 + (skew[j] + tr[j][trims[j]] + rise[j][d]) \
                - (skew[k] + tf[k][trims[k]] + fall[k][d])
            assert hot[k] == pytest.approx(want_hot, abs=1e-9)
            assert cold[k] == pytest.approx(want_cold, abs=1e-9)
    w10 = gm.ui_widths_1010_ps(c, trims, d, skew)
    w01 = gm.ui_widths_0101_ps(c, trims, d, skew)
    assert sum(w10) == pytest.approx(2000.0) and sum(w01) == pytest.approx(2000.0)


def test_per_edge_trim_moves_each_edge_by_its_own_curve(rec):
    """A code on phase 1 moves boundary 1's rising edge by its rise curve and its falling edge
    by its fall curve: one-hot UI 0 (closed by a fall at boundary 1) and one-cold UI 0 (closed
    by a rise) grow by different amounts, UI 1 shrinks by the same ones."""
    r = copy.deepcopy(rec)
    for path in ("main", "replica"):
        r["trim"][path]["rise_ps"] = [[0.5 * n for n in range(64)] for _ in range(4)]
        r["trim"][path]["fall_ps"] = [[0.3 * n for n in range(64)] for _ in range(4)]
    cc = gm.Corner.load(r)
    for path in ("main", "replica"):
        base_h = gm.ui_widths_ps(cc, [0] * 4, 8, [0] * 4, path, +1)
        base_c = gm.ui_widths_ps(cc, [0] * 4, 8, [0] * 4, path, -1)
        hot = gm.ui_widths_ps(cc, [0, 40, 0, 0], 8, [0] * 4, path, +1)
        cold = gm.ui_widths_ps(cc, [0, 40, 0, 0], 8, [0] * 4, path, -1)
        assert hot[0] - base_h[0] == pytest.approx(12.0)        # fall at boundary 1
        assert cold[0] - base_c[0] == pytest.approx(20.0)       # rise at boundary 1
        assert hot[1] - base_h[1] == pytest.approx(-20.0)       # opens on a rise
        assert cold[1] - base_c[1] == pytest.approx(-12.0)      # opens on a fall
        assert gm.trim_ps(cc, path, +1, 1, 40) == pytest.approx(20.0)
        assert gm.trim_ps(cc, path, -1, 1, 40) == pytest.approx(12.0)
    b10 = gm.ui_widths_1010_ps(cc, [0] * 4, 8, [0] * 4)
    w10 = gm.ui_widths_1010_ps(cc, [0, 40, 0, 0], 8, [0] * 4)
    assert [w10[k] - b10[k] for k in range(4)] == pytest.approx([12.0, -12.0, 0.0, 0.0])
    b01 = gm.ui_widths_0101_ps(cc, [0] * 4, 8, [0] * 4)
    w01 = gm.ui_widths_0101_ps(cc, [0, 40, 0, 0], 8, [0] * 4)
    assert [w01[k] - b01[k] for k in range(4)] == pytest.approx([20.0, -20.0, 0.0, 0.0])


def test_skew_passed_on_to_other_phases(rec):
    """A record whose 30 ps on phase 1 moved phase 1's edge 1.7 ps less and phase 3's 1.6 ps
    more: 30 ps on phase 1 moves the boundaries so, and 30 ps on phase 2 the same way turned by
    one phase; without a skew part each skew moves its own phase only."""
    r = copy.deepcopy(rec)
    r["skew"] = {"phase": 1, "skew_ps": 30.0, "source": "test",
                 "main": {"dev_ps": [0.0, -1.7, 0.0, 1.6]},
                 "replica": {"dev_ps": [0.0, -1.7, 0.0, 1.6]}}
    cc, c0 = gm.Corner.load(r), gm.Corner.load(rec)
    assert gm.skew_at_phases(cc, "main", [0, 30, 0, 0]) == pytest.approx([0, 28.3, 0, 1.6])
    assert gm.skew_at_phases(cc, "replica", [0, 0, 30, 0]) == pytest.approx([1.6, 0, 28.3, 0])
    assert gm.skew_at_phases(c0, "main", [0, 30, 0, 0]) == pytest.approx([0, 30, 0, 0])
    base = gm.ui_widths_ps(cc, [0] * 4, 8, [0] * 4, "main", +1)
    late = gm.ui_widths_ps(cc, [0] * 4, 8, [0, 30, 0, 0], "main", +1)
    assert [late[k] - base[k] for k in range(4)] == pytest.approx([28.3, -28.3, 1.6, -1.6])


def test_dcd_shows_as_twice_the_rise_fall_difference(rec):
    r = copy.deepcopy(rec)
    diff = 6.0
    for path in ("main", "replica"):
        r["edges"][path]["rise_ps"] = [[100.0] * 32 for k in range(4)]
        r["edges"][path]["fall_ps"] = [[100.0 + diff] * 32 for k in range(4)]
    cc = gm.Corner.load(r)
    hot = gm.ui_widths_ps(cc, [0] * 4, 8, [0] * 4, pol=+1)
    cold = gm.ui_widths_ps(cc, [0] * 4, 8, [0] * 4, pol=-1)
    for k in range(4):
        assert hot[k] - cold[k] == pytest.approx(2 * diff)
    w1010 = gm.ui_widths_1010_ps(cc, [0] * 4, 8, [0] * 4)
    assert max(w1010) - min(w1010) == pytest.approx(2 * diff)
    # swapped edges in the record give the opposite sign: rise and fall are not confused
    for path in ("main", "replica"):
        e = r["edges"][path]
        e["rise_ps"], e["fall_ps"] = e["fall_ps"], e["rise_ps"]
    sw = gm.Corner.load(r)
    hot = gm.ui_widths_ps(sw, [0] * 4, 8, [0] * 4, pol=+1)
    cold = gm.ui_widths_ps(sw, [0] * 4, 8, [0] * 4, pol=-1)
    assert hot[0] - cold[0] == pytest.approx(-2 * diff)


def test_skew_and_trim_move_neighbouring_uis(c):
    base = gm.ui_widths_ps(c, [0] * 4, 8, [0] * 4)
    late1 = gm.ui_widths_ps(c, [0] * 4, 8, [0, 30.0, 0, 0])
    assert late1[0] - base[0] == pytest.approx(30.0) and late1[1] - base[1] == pytest.approx(-30.0)
    trim1 = gm.ui_widths_ps(c, [0, 10, 0, 0], 8, [0] * 4)
    fall, rise = gm.trim_ps(c, "replica", -1, 1, 10), gm.trim_ps(c, "replica", +1, 1, 10)
    assert trim1[0] - base[0] == pytest.approx(fall) and trim1[1] - base[1] == pytest.approx(-rise)


def with_pad_mon(rec, out_rise, out_fall, offset):
    """pad_mon's edges from the pad's: out's rising and falling delay, and its offset's time
    shift (late on a rising pad at swap 0, the other sign at swap 1, where out is inverted)."""
    r = copy.deepcopy(rec)
    m = r["edges"]["main"]
    rise, fall = np.array(m["rise_ps"]), np.array(m["fall_ps"])
    r["edges"]["pm_s0"] = {"rise_ps": (rise + out_rise + offset).tolist(),
                           "fall_ps": (fall + out_fall - offset).tolist()}
    r["edges"]["pm_s1"] = {"rise_ps": (rise + out_fall - offset).tolist(),
                           "fall_ps": (fall + out_rise + offset).tolist()}
    return r


def test_pm_widths_are_the_pad_widths_plus_pad_mon_at_each_swap(rec):
    trims, d, skew = [3, 0, 17, 40], 21, [0.0, 30.0, 0.0, 0.0]
    cc = gm.Corner.load(with_pad_mon(rec, 150.0, 170.0, 4.0))
    for word in (+1, -1):
        pad = gm.ui_widths_ps(cc, trims, d, skew, "main", word)
        s0 = gm.pm_widths_ps(cc, trims, d, skew, 0, word)
        s1 = gm.pm_widths_ps(cc, trims, d, skew, 1, word)
        # one-hot: opens on the pad's rise, closes on its fall; one-cold the other way round
        extra = (170.0 - 150.0 - 8.0) if word == 1 else (150.0 - 170.0 + 8.0)
        assert s0 == pytest.approx([w + extra for w in pad])
        assert s1 == pytest.approx([w - extra for w in pad])
        assert [0.5 * (a + b) for a, b in zip(s0, s1)] == pytest.approx(pad)
    with pytest.raises(ValueError):
        gm.pm_widths_ps(cc, trims, d, skew, 2)


def test_pm_count_takes_pol_one_cold_xor_swap(c):
    """pol = one-cold XOR swap: the one-hot word at swap 1 and the one-cold word at swap 0
    go through the psdl's pol 1 line, the others through pol 0."""
    trims, d, tap = [0] * 4, 16, 3
    for word in (1, -1):
        for swap in (0, 1):
            w = gm.pm_widths_ps(c, trims, d, [0] * 4, swap, word)[2]
            sign = -1 if (word == -1) ^ swap else +1
            assert gm.pm_count(c, trims, d, [0] * 4, 2, word, swap, tap) == \
                gm.psdl_count(c, w, tap, sign, "pm")
    with pytest.raises(ValueError):
        gm.pm_count(c, trims, d, [0] * 4, 0, 0, 0, tap)


def test_pad_dcd_sum_cancels_pad_mon_and_tracks_the_pad(rec):
    """D over UIs and swaps: pad_mon's own rise/fall difference and offset cancel (a fine
    stage of the synthetic line is 2.25 ps, so D = 2 sum_k (hot_k - cold_k) / 2.25 within the
    counts' rounding), and D changes sign where the pad's one-hot less one-cold width does."""
    plain = gm.Corner.load(with_pad_mon(rec, 150.0, 150.0, 0.0))
    skewed = gm.Corner.load(with_pad_mon(rec, 150.0, 168.0, 5.0))
    signs = []
    for d in range(32):
        a = gm.pad_dcd_sum(plain, [0] * 4, d, [0] * 4, 12)
        b = gm.pad_dcd_sum(skewed, [0] * 4, d, [0] * 4, 12)
        hot = gm.ui_widths_ps(plain, [0] * 4, d, [0] * 4, "main", +1)
        cold = gm.ui_widths_ps(plain, [0] * 4, d, [0] * 4, "main", -1)
        want = 2 * sum(hot[k] - cold[k] for k in range(4)) / 2.25
        assert abs(a - want) <= 8 and abs(b - want) <= 8
        signs.append(np.sign(sum(hot) - sum(cold)))
    assert signs[0] != signs[-1]


def test_pad_counts_hold_the_phase_part(c):
    """pad_k: the UI's four readings summed; 30 ps on c1 moves UI 0 up and UI 1 down by
    about 4 x 30 / 2.25 counts, the others not."""
    base = gm.pad_counts(c, [0] * 4, 16, [0] * 4, 12)
    late = gm.pad_counts(c, [0] * 4, 16, [0, 30.0, 0, 0], 12)
    diff = [a - b for a, b in zip(late, base)]
    assert abs(diff[0] - 4 * 30 / 2.25) <= 4 and abs(diff[1] + 4 * 30 / 2.25) <= 4
    assert abs(diff[2]) <= 1 and abs(diff[3]) <= 1
    r = gm.pad_readings(c, [0] * 4, 16, [0] * 4, 12)
    assert len(r) == 16 and sum(r[(0, w, s)] for w in (1, -1) for s in (0, 1)) == base[0]


def test_psdl_count(c):
    s, tap = c.stage_ps, c.tap_ps
    assert gm.psdl_count(c, 5 * tap + 10.5 * s, 5) == 10
    assert gm.psdl_count(c, 5 * tap + 10.0 * s, 5) == 9       # leaves stage 10 with no width
    assert gm.psdl_count(c, 5 * tap - 1.0, 5) == 0
    assert gm.psdl_count(c, 5 * tap + 500.0, 5) == 64
    assert gm.psdl_count(c, 400.0, 10, pol=-1) == gm.psdl_count(c, 400.0, 10, pol=+1)
    cr = gm.Corner.load(c.record, replica_offset_ps=(2 * s, -2 * s))
    a = gm.psdl_count(cr, 5 * tap + 20.5 * s, 5, replica="A")
    b = gm.psdl_count(cr, 5 * tap + 20.5 * s, 5, replica="B")
    assert (a, b) == (22, 18)
    for args in ((float("nan"), 5), (400.0, 32), (400.0, 5, 0), (400.0, 5, 1, "C")):
        with pytest.raises(ValueError):
            gm.psdl_count(c, *args)


def test_psdl_note_names_its_source(c):
    assert "architecture" in gm.psdl_note(c) and "2.25" in gm.psdl_note(c)


# ---------------------------------------------------------------- the psdl as measured
def measured_psdl(rec, offset=(1.3, -0.7), ref_tap=15, corner="tt"):
    """A measured-form record (benches/psdl.sp's figures as benches/gigdq.py stores them): uneven
    taps and stages, each polarity its own, and a count sweep made with a known offset."""
    r = copy.deepcopy(rec)
    r["synthetic"] = False
    r["corner"] = corner
    ps = {"ref_tap": ref_tap, "source": "benches/psdl.sp (made up for the test)"}
    for p, off in zip((0, 1), offset):
        tap = [5.0 + 3 * p + k * (30.0 + 0.4 * p) + 0.02 * k * k for k in range(32)]
        stage = [2.0 + 0.5 * ((7 * n + 3 * p) % 11) / 10 for n in range(64)]
        cum = np.concatenate([[0.0], np.cumsum(stage)])
        widths = [440.0 + 2.5 * i for i in range(40)]
        counts = [int(np.sum(cum[1:] < w - tap[ref_tap] + off - 1e-9)) for w in widths]
        ps[f"p{p}"] = {"tap_loss_ps": tap, "stage_ps": stage, "sweep_width_ps": widths,
                       "sweep_count": counts}
    r["psdl"] = ps
    return r


def test_psdl_measured_count_is_its_equation(rec):
    r = measured_psdl(rec)
    c = gm.Corner.load(r)
    for pol, key in ((1, "p0"), (-1, "p1")):
        line = r["psdl"][key]
        cum = np.concatenate([[0.0], np.cumsum(line["stage_ps"])])
        off = c.psdl["lines"][pol]["offset_ps"]
        # the sweep is reproduced, and the offset sits where the sweep allows it
        assert c.psdl["lines"][pol]["fit_max_err"] == 0
        for w, n in zip(line["sweep_width_ps"], line["sweep_count"]):
            assert gm.psdl_count(c, w, 15, pol) == n
        for tap in (0, 7, 31):
            for w in (300.0, 480.0, 500.0, 510.0, 1600.0):
                x = w - line["tap_loss_ps"][tap] + off
                assert gm.psdl_count(c, w, tap, pol) == int(np.sum(cum[1:] < x - 1e-9))
    # the two polarities are measured apart and count apart
    w = 500.0
    assert gm.psdl_count(c, w, 15, +1) != gm.psdl_count(c, w, 15, -1)
    assert c.stage_ps == pytest.approx(2.5) and "psdl.sp" in gm.psdl_note(c)


def test_psdl_first_read_after_enable(rec):
    """F23: the first read after an enable loses what the warm-up pulse lost against the sweep's
    first point; none where the record has no warm-up read."""
    r = measured_psdl(rec)
    c = gm.Corner.load(r)
    assert gm.psdl_first_count(c, 40, +1) == 40
    line = r["psdl"]["p0"]
    i = next(k for k, n in enumerate(line["sweep_count"]) if n >= 12)
    line["sweep_width_ps"] = line["sweep_width_ps"][i:]
    line["sweep_count"] = line["sweep_count"][i:]
    first = line["sweep_count"][0]
    line["warm_count"] = first - 12
    c = gm.Corner.load(r)
    drop = 12
    assert gm.psdl_first_count(c, 40, +1) == 40 - drop
    assert gm.psdl_first_count(c, 5, +1) == max(0, 5 - drop)
    assert gm.psdl_first_count(c, 40, -1) == 40
    line["warm_count"] = 70
    with pytest.raises(gm.ModelInputError):
        gm.Corner.load(r)


def test_psdl_measured_count_is_monotonic_in_width_and_tap(rec):
    c = gm.Corner.load(measured_psdl(rec))
    for pol in (1, -1):
        n = [gm.psdl_count(c, w, 15, pol) for w in np.arange(400.0, 700.0, 0.25)]
        assert all(b >= a for a, b in zip(n, n[1:])) and n[0] == 0 and n[-1] == 64
        assert set(range(65)) <= set(n)                 # no count is skipped
        m = [gm.psdl_count(c, 520.0, tap, pol) for tap in range(32)]
        assert all(b <= a for a, b in zip(m, m[1:]))


@pytest.mark.parametrize("change,words", [
    (lambda r: r["psdl"].pop("p1"), "psdl.p1"),
    (lambda r: r["psdl"]["p0"].pop("sweep_width_ps"), "sweep_width_ps"),
    (lambda r: r["psdl"]["p0"]["stage_ps"].__setitem__(9, 0.0), "does not shrink"),
    (lambda r: r["psdl"]["p1"]["tap_loss_ps"].pop(), "shape"),
    (lambda r: r["psdl"]["p0"].__setitem__("sweep_count", [0] * 40), "no unclipped"),
    (lambda r: r["psdl"]["p0"]["sweep_count"].__setitem__(3, 2.5), "counts"),
    (lambda r: r["psdl"].pop("ref_tap"), "ref_tap"),
    (lambda r: r.__setitem__("psdl", {"stage_ps": 2.25, "tap_ps": 35.0, "source": "assumed"}),
     "synthetic records only"),
])
def test_psdl_measured_record_must_be_whole(rec, change, words):
    r = measured_psdl(rec)
    change(r)
    with pytest.raises(gm.ModelInputError, match=words):
        gm.Corner.load(r)


def test_psdl_sweep_fixes_the_offset(rec):
    """A sweep that the per-stage figures alone would miss by several counts: the offset taken
    from the sweep brings the count back onto it."""
    for off in (-6.0, 0.0, 4.4, 9.1):
        c = gm.Corner.load(measured_psdl(rec, offset=(off, off)))
        assert abs(c.psdl["lines"][1]["offset_ps"] - off) <= 2.5
        assert c.psdl["lines"][-1]["fit_max_err"] == 0


def test_psdl_sweep_fixes_a_gain(rec):
    """A sweep whose counts rise three times as fast as the wide-pulse stages give (narrow
    pulses lose more in the last coarse units): the fitted gain reproduces every point, and
    above the sweep's widest pulse the wide-pulse figures hold."""
    r = measured_psdl(rec)
    for key in ("p0", "p1"):
        line = r["psdl"][key]
        cum = np.concatenate([[0.0], np.cumsum(line["stage_ps"])])
        widths = [500.0 + 1.0 * i for i in range(10)]
        u = np.array(widths) - line["tap_loss_ps"][15]
        x = u + 20.0 - 2.0 * (u.max() - u)
        line["sweep_width_ps"] = widths
        line["sweep_count"] = [int(np.sum(cum[1:] < v - 1e-9)) for v in x]
    c = gm.Corner.load(r)
    for pol, key in ((1, "p0"), (-1, "p1")):
        line, fit = r["psdl"][key], c.psdl["lines"][pol]
        assert fit["fit_max_err"] == 0 and 2.5 <= fit["gain"] <= 3.5
        assert len(set(line["sweep_count"])) >= 8
        cum = fit["cum_ps"]
        for w in (520.0, 560.0):
            xw = w - line["tap_loss_ps"][15] + fit["offset_ps"]
            assert gm.psdl_count(c, w, 15, pol) == int(np.sum(cum[1:] < xw - 1e-9))


# ---------------------------------------------------------------- bad records
def broken(rec, path, value=KeyError):
    r = copy.deepcopy(rec)
    node = r
    keys = path.split(".")
    for k in keys[:-1]:
        node = node[int(k)] if isinstance(node, list) else node[k]
    last = int(keys[-1]) if isinstance(node, list) else keys[-1]
    if value is KeyError:
        del node[last]
    else:
        node[last] = value
    return r


@pytest.mark.parametrize("path,value,words", [
    ("slice.pu_chord_ohm", KeyError, "slice.pu_chord_ohm"),
    ("slice.pd_chord_ohm", [960.0] * 31, "shape"),
    ("zq_cmp.offset_mv", float("nan"), "nan"),
    ("zq_cmp.offset_mv", "3.5", "not a number"),
    ("trim.main.rise_ps.2.5", float("nan"), "non-finite"),
    ("trim.replica.fall_ps.3.0", 1.0, "must be 0"),
    ("trim.main.fall_ps.1", [0.0] * 63, "shape"),
    ("trim.replica", KeyError, "trim.replica"),
    ("trim.source", KeyError, "trim.source"),
    ("edges.main.rise_ps.2", [1.0] * 15, "shape"),
    ("edges.main.rise_ps.2", [1.0] * 16, "shape"),
    ("edges.replica", KeyError, "edges.replica"),
    ("edges.pm_s0", KeyError, "edges.pm_s0"),
    ("edges.pm_s1.fall_ps.3", [1.0] * 31, "shape"),
    ("psdl.stage_ps", 0.0, "above 0"),
    ("pulse.hot.1", [0.1] * 5, "shape"),
    ("pulse.xtalk", [[0.0] * 100], "shape"),
    ("pulse.ui_ps", 502.0, "lane's UI"),
    ("pulse.vref", 1.3, "between"),
    ("codes.zq_pu", 32, "codes.zq_pu"),
    ("codes", KeyError, "codes"),
])
def test_missing_or_garbled_input_fails(rec, path, value, words):
    with pytest.raises(gm.ModelInputError, match=f"(?i){words}"):
        gm.Corner.load(broken(rec, path, value))


def test_swapped_signs_are_caught(rec):
    r = copy.deepcopy(rec)
    r["pulse"]["hot"], r["pulse"]["cold"] = r["pulse"]["cold"], r["pulse"]["hot"]
    with pytest.raises(gm.ModelInputError, match="wrong sign"):
        gm.Corner.load(r)


def test_garbled_json_fails(tmp_path):
    p = tmp_path / "rec.json"
    p.write_text('{"corner": "tt", "vdd": 1.2,')
    with pytest.raises(gm.ModelInputError, match="not valid JSON"):
        gm.Corner.load(str(p))
    with pytest.raises(gm.ModelInputError, match="cannot read"):
        gm.Corner.load(str(tmp_path / "none.json"))


# ---------------------------------------------------------------- pulses and eyes
def rect_corner(rec, post=0.0, xt=0.0):
    """An ISI-free record: every pulse a one-UI rectangle of the full swing (plus a post cursor
    of `post` x swing in the next UI), aggressor 1 a one-UI step of -xt volts, vref mid-swing."""
    r = copy.deepcopy(rec)
    p = r["pulse"]
    swing = p["v_hi"] - p["v_lo"]
    p["vref"] = 0.5 * (p["v_hi"] + p["v_lo"])
    h = np.zeros(400)
    h[:100] = swing
    h[100:200] = post * swing
    p["hot"], p["cold"] = [h.tolist()] * 4, [(-h).tolist()] * 4
    x = np.zeros(400)
    x[:100] = -xt
    p["xtalk"] = [x.tolist(), [0.0] * 400]
    return gm.Corner.load(r), swing


def test_pulse_ffe_is_its_equation(c):
    P = 5
    for k in range(4):
        h_k = 0.5 * (c.hot[k] - c.cold[k])
        h_k1 = 0.5 * (c.hot[(k + 1) % 4] - c.cold[(k + 1) % 4])
        want = np.zeros(len(h_k) + 100)
        want[:len(h_k)] += (24 - P) / 24 * h_k
        want[100:] -= P / 24 * h_k1
        assert np.allclose(gm.pulse_ffe(c, k, P), want)
    assert np.allclose(gm.pulse_ffe(c, 2, 0)[:c.hot.shape[1]], 0.5 * (c.hot[2] - c.cold[2]))


def measured_at(rec, **codes):
    r = copy.deepcopy(rec)
    r["codes"].update(dict(t0=0, t1=0, t2=0, t3=0, dcd=16), **codes)
    return r


def test_at_codes_keeps_the_pulses_at_their_own_codes(rec):
    c0 = gm.Corner.load(measured_at(rec, t1=5, dcd=20))
    m = gm.at_codes(c0, [0, 5, 0, 0], 20)
    assert np.allclose(m.hot, c0.hot) and np.allclose(m.cold, c0.cold)


def test_at_codes_moves_each_edge_by_its_trim_and_dcd_edge(rec):
    r = measured_at(rec)
    swing = r["pulse"]["v_hi"] - r["pulse"]["v_lo"]
    t = np.arange(400) * 5.0            # one UI after t = 0, 40 ps ramps, so either edge may move
    h = swing * np.clip(np.minimum((t - 480) / 40, (1020 - t) / 40), 0, 1)
    r["pulse"]["hot"], r["pulse"]["cold"] = [h.tolist()] * 4, [(-h).tolist()] * 4
    cc = gm.Corner.load(r)
    t1, d = 20, 23
    m = gm.at_codes(cc, [0, t1, 0, 0], d)
    rise, fall = cc.edges["main"][+1]
    t = np.arange(cc.hot.shape[1]) * cc.dt

    def edges(p):   # the two half-swing crossings of a rectangle, interpolated
        a = np.abs(p) - 0.5 * swing
        i = np.where(np.diff(np.sign(a)) != 0)[0]
        return [t[j] + (t[j + 1] - t[j]) * a[j] / (a[j] - a[j + 1]) for j in i]

    tr, tf = gm.trim_ps(cc, "main", +1, 1, t1), gm.trim_ps(cc, "main", -1, 1, t1)
    assert tr != pytest.approx(tf)
    for k, (o, cl) in enumerate(((rise[0][d] - rise[0][16], tf + fall[1][d] - fall[1][16]),
                                 (tr + rise[1][d] - rise[1][16], fall[2][d] - fall[2][16]))):
        assert edges(m.hot[k]) == pytest.approx([500 + o, 1000 + cl], abs=0.05)
    o, cl = tf + fall[1][d] - fall[1][16], rise[2][d] - rise[2][16]
    assert edges(m.cold[1]) == pytest.approx([500 + o, 1000 + cl], abs=0.05)


def test_at_codes_needs_the_measured_codes(rec):
    with pytest.raises(gm.ModelInputError, match="codes.t0"):
        gm.at_codes(gm.Corner.load(rec), [0, 0, 0, 0], 8)


@pytest.mark.parametrize("P", [0, 3, 7])
def test_ffe_levels_are_the_slice_shares(rec, P):
    cc, swing = rect_corner(rec)
    lo, hi = rec["pulse"]["v_lo"], rec["pulse"]["v_hi"]
    for level, bits in (((24 - P) / 24, [1] * 40), (P / 24, [0] * 40)):
        t, v = gm.pattern_wave(cc, bits, P)
        assert np.interp(30 * 500 + 250, t, v) == pytest.approx(lo + level * swing)
    e = gm.pattern_eye(cc, None, P, aggressors=False)
    assert e["height_mv"] == pytest.approx(1e3 * swing * (24 - 2 * P) / 24, abs=0.5)


def test_isi_free_pulse_gives_the_full_eye(rec):
    cc, swing = rect_corner(rec)
    pe = gm.pattern_eye(cc, None, 0)
    assert pe["height_mv"] == pytest.approx(1e3 * swing, abs=0.5)
    assert pe["width_ui"] >= 0.995
    se = gm.stat_eye(cc, 0, rj_ps=0.0)
    assert se["height_mv"] == pytest.approx(1e3 * swing, abs=1.0)
    assert se["width_ui"] >= 0.995
    assert gm.pick_ffe(cc) == 0


def test_twice_the_rj_narrows_the_width_by_the_expected_amount(rec):
    cc, _ = rect_corner(rec)
    ber = 1e-12
    # ISI-free: BER(tau) = 1/2 Q(d / rj) at distance d outside the eye's edge, one edge a side,
    # so each doubling of 5 ps rms takes 2 x 5 ps x Q^-1(2 ber) off the width
    x = norm.isf(2 * ber)
    w5 = gm.stat_eye(cc, 0, rj_ps=5.0, ber=ber)["width_ui"]
    w10 = gm.stat_eye(cc, 0, rj_ps=10.0, ber=ber)["width_ui"]
    assert w5 - w10 == pytest.approx(2 * 5.0 * x / 500.0, abs=0.002)
    assert w5 == pytest.approx(1.0 - 2 * 5.0 * x / 500.0, abs=0.004)


def test_peak_distortion_isi_and_crosstalk(rec):
    post, xt = 0.25, 0.03
    cc, swing = rect_corner(rec, post=post, xt=xt)
    want = 1e3 * (swing * (1 - post) - xt)
    assert gm.pattern_eye(cc, None, 0)["height_mv"] == pytest.approx(want, abs=0.5)
    assert gm.stat_eye(cc, 0, rj_ps=0.0)["height_mv"] == pytest.approx(want, abs=1.0)
    no_xt = 1e3 * swing * (1 - post)
    pe = gm.pattern_eye(cc, None, 0, aggressors=False)
    se = gm.stat_eye(cc, 0, rj_ps=0.0, aggressors=False)
    assert pe["height_mv"] == pytest.approx(no_xt, abs=0.5)
    assert se["height_mv"] == pytest.approx(no_xt, abs=1.0)


@pytest.fixture(scope="module")
def synthetic_eyes(c):
    return [gm.pattern_eye(c, None, P) for P in range(8)]


def test_stat_eye_holds_the_pattern_eye(c, synthetic_eyes):
    for P in (0, 3):
        pe = synthetic_eyes[P]
        se0 = gm.stat_eye(c, P, rj_ps=0.0)
        se5 = gm.stat_eye(c, P, rj_ps=5.0)
        assert se0["height_mv"] <= pe["height_mv"] + 1.0
        assert se0["width_ui"] <= pe["width_ui"] + 0.004
        assert se5["width_ui"] < se0["width_ui"] and se5["height_mv"] <= se0["height_mv"]


def test_pick_ffe_takes_the_largest_height_times_width(c, synthetic_eyes):
    scores = [e["height_mv"] * e["width_ui"] for e in synthetic_eyes]
    P = gm.pick_ffe(c)
    assert scores[P] == max(scores) and 0 < P < 7     # the lossy synthetic channel wants some


def test_lane_bits_are_the_lane_stimulus():
    import lane_stim
    v, (a1, a2) = gm.lane_bits()
    assert v == lane_stim.victim_bits()
    assert a1 == lane_stim.aggressor_bits(0) and a2 == lane_stim.aggressor_bits(1)


def test_bad_bits_and_codes(c):
    with pytest.raises(ValueError):
        gm.pattern_eye(c, [0, 1, 2], 0)
    with pytest.raises(ValueError):
        gm.pattern_eye(c, 10, 0)              # no bit after bit 16 to fold
    with pytest.raises(ValueError):
        gm.pulse_ffe(c, 0, 8)
    with pytest.raises(ValueError):
        gm.stat_eye(c, 0, rj_ps=-1.0)


def test_cli_prints_the_eyes(capsys):
    from model.__main__ import main
    assert main([FIXTURE, "--ffe", "3"]) == 0
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.splitlines() if not line.startswith("#"))
    assert set(figs) >= {"eye_height_mv", "eye_width_ui", "eye_width_1e12_ui", "ffe"}
    assert all(math.isfinite(float(v)) for v in figs.values())
    assert "SYNTHETIC" in out and "estimate" in out and "architecture" in out


def test_cli_fails_on_a_bad_record(tmp_path):
    from model.__main__ import main
    p = tmp_path / "bad.json"
    p.write_text("{}")
    assert main([str(p)]) == 2
