"""The orchestrator's training entry (tests/logic/train.py) on the synthetic record: ZQ codes as
the logic finds them, every register returned, a register write taken, a bad record refused."""
import os

import numpy as np
import pytest

from model import gigdq_model as gm
from tests.logic.train import CODE_NAMES, run_training

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SYNTHETIC = os.path.join(ROOT, "model", "fixtures", "synthetic.json")


def test_zq_training_returns_every_code(tmp_path):
    codes = run_training(SYNTHETIC, str(tmp_path), steps=("zq",), regs={"ffe": 3})
    assert set(CODE_NAMES) <= set(codes)
    assert codes["ffe"] == 3 and codes["zq_fail"] == 0 and codes["qec_fail"] == 0
    c = gm.Corner.load(SYNTHETIC)
    best_pu = int(np.argmin(np.abs(c.pu_chord / 4 - c.rzq)))
    best_pd = int(np.argmin(np.abs(c.pd_chord - c.pu_chord[codes["zq_pu"]])))
    assert abs(codes["zq_pu"] - best_pu) <= 1 and abs(codes["zq_pd"] - best_pd) <= 1
    assert codes["cycles"]["zq"] <= 2 * 64 * 16


def test_a_bad_record_is_refused_before_simulation(tmp_path):
    with pytest.raises(gm.ModelInputError):
        run_training(str(tmp_path / "missing.json"), str(tmp_path))


def test_training_order_returns_the_pad_codes(tmp_path):
    """QEC, DCD at the pad and CAL on the synthetic record, 30 ps on c1: no fail flag, dcd and
    its pad tap, the four o_k (summing to about 0) and the pad's count spread returned."""
    codes = run_training(SYNTHETIC, str(tmp_path), steps=("qec", "dcd", "cal"),
                         skew_ps=(0, 30, 0, 0))
    assert codes["qec_fail"] == 0 and codes["dcd_fail"] == 0 and codes["cal_fail"] == 0
    assert 0 <= codes["dcd"] <= 31 and 0 <= codes["ptap"] <= 31
    assert abs(sum(codes[f"o{k}"] for k in range(4))) <= 2
    assert codes["pad_spread"] <= 4 and codes["dcd_stale"] == 0
