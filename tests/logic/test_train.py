"""The orchestrator's training entry (tests/logic/train.py) on the synthetic record: ZQ codes as
the logic finds them, every register returned, a register write taken, a bad record refused."""
import os

import pytest

from model import gigdq_model as gm
from tests.logic.train import CODE_NAMES, run_training

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SYNTHETIC = os.path.join(ROOT, "model", "fixtures", "synthetic.json")


def test_zq_training_returns_every_code(tmp_path):
    codes = run_training(SYNTHETIC, str(tmp_path), steps=("zq",), regs={"ffe": 3})
    assert set(CODE_NAMES) <= set(codes)
    assert codes["ffe"] == 3 and codes["zq_fail"] == 0 and codes["qec_fail"] == 0
    assert (codes["zq_pu"], codes["zq_pd"]) == (16, 14)     # the synthetic record's own codes
    assert codes["cycles"]["zq"] <= 2 * 64 * 16


def test_a_bad_record_is_refused_before_simulation(tmp_path):
    with pytest.raises(gm.ModelInputError):
        run_training(str(tmp_path / "missing.json"), str(tmp_path))
