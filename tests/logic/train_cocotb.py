"""One training run for run_training (tests/logic/train.py): the settings come in the JSON file
named by $GIGDQ_TRAIN, the codes and status go to its "out" path."""
import json
import os

import cocotb

from harness import Lane, gm
from train import need_of


@cocotb.test()
async def train(dut):
    with open(os.environ["GIGDQ_TRAIN"]) as f:
        cfg = json.load(f)
    c = gm.Corner.load(cfg["record"], need=need_of(cfg["steps"]))
    lane = Lane(dut, c, skew_ps=cfg["skew_ps"])
    await lane.start()
    out = await lane.run(cfg["steps"], regs=cfg["regs"])
    out["reads"], out["strobes"] = lane.reads, lane.strobes
    with open(cfg["out"], "w") as f:
        json.dump(out, f, indent=1)
