"""Yosys reads the logic (read_slang, built in) and synthesises it generically with no problem
found by `check -assert`; the only latches are the two clock gates' enable latches."""
import glob
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def test_yosys_reads_and_synthesises(tmp_path):
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    assert sources, "no rtl/*.sv"
    log = tmp_path / "yosys.log"
    script = (f"read_slang {' '.join(sources)} --top gigdq_logic; "
              "synth -top gigdq_logic; check -assert; stat")
    run = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script],
                         capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    assert run.returncode == 0, run.stdout + run.stderr + text[-2000:]
    stat = text[text.rfind("Printing statistics"):]        # the last stat: the netlist's
    latches = sum(int(n) for n in re.findall(r"^\s+(\d+)\s+\$_DLATCH_\w+", stat, re.M))
    assert latches == 2, f"{latches} latches (2 expected: the clock gates)"
    assert re.search(r"^\s+\d+\s+\$_DFF", stat, re.M), "no flip-flops synthesised"
