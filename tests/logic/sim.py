"""Build the logic with its cocotb top (tb_gigdq.sv) in Icarus and run a cocotb test module, each
call in its own folder, so that several can run side by side."""
import glob
import os
import sys
import xml.etree.ElementTree as ET

from cocotb_tools.runner import get_runner

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))


def sources():
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not rtl:
        raise RuntimeError("no rtl/*.sv")
    return rtl + [os.path.join(HERE, "tb_gigdq.sv")]


def run(test_module, workdir, env=None, testcase=None):
    """Build and run test_module (a module in tests/logic) in workdir; returns the path of its
    results XML. Raises RuntimeError when the build or the simulation fails to produce it."""
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    build = os.path.join(workdir, "sim_build")
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="tb_gigdq", build_dir=build,
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=os.path.join(workdir, "build.log"))
    results = os.path.join(workdir, "results.xml")
    if os.path.exists(results):
        os.remove(results)
    for path in (ROOT, HERE):              # the runner hands this process's sys.path on
        if path not in sys.path:
            sys.path.insert(0, path)
    extra = dict(env or {})
    runner.test(test_module=test_module, hdl_toplevel="tb_gigdq", build_dir=build,
                test_dir=workdir, results_xml=results, extra_env=extra, testcase=testcase,
                seed=1, log_file=os.path.join(workdir, "sim.log"))
    if not os.path.exists(results):
        raise RuntimeError(f"the simulation wrote no results ({workdir}/sim.log)")
    return results


def tally(results):
    """(tests, failures, [(name, passed, message)]) from a cocotb results XML."""
    rows = []
    for case in ET.parse(results).getroot().iter("testcase"):
        bad = case.find("failure")
        if bad is None:
            bad = case.find("error")
        rows.append((case.get("name"), bad is None,
                     "" if bad is None else (bad.get("message") or bad.text or "").strip()))
    return len(rows), sum(1 for r in rows if not r[1]), rows
