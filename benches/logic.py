"""Command bench `logic`: the cocotb suite of the logic against the model
(tests/logic/bench_logic.py), run once in Icarus. No process corner bears on it.

Prints each test with its result, then `failures = N` and `tests = M`. Exits non-zero when the
simulation itself could not run (no build, no results, no test). Works in $SIGNOFF_DIR when
signoff runs it, else in build/logic; starts in the project root."""
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))

import sim  # noqa: E402


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    workdir = os.path.join(workdir, "cocotb")
    try:
        results = sim.run("bench_logic", workdir)
        tests, failures, rows = sim.tally(results)
    except Exception as e:                       # a bench that cannot run fails
        print(f"logic: the simulation did not run: {e}", flush=True)
        return 2
    print(f"logic: tests/logic/bench_logic.py against model/ in Icarus (cocotb), "
          f"run folder {workdir}, no process corner")
    for name, ok, why in rows:
        line = f"  {'passed' if ok else 'FAILED'}  {name}"
        if not ok:
            line += "  -- " + " ".join(why.split())[:200]
        print(line)
    print(f"failures = {failures}")
    print(f"tests = {tests}")
    # the same failures by training step or function, from each case's name
    groups = {"zq": "zq", "qec": "qec", "dcd": "dcd", "prbs": "prbs", "power": "mode",
              "command": "mode"}
    count = {g: 0 for g in groups.values()}
    for name, ok, _ in rows:
        g = groups.get(name.split("_")[0])
        if g is None:
            print(f"logic: case {name} belongs to no group")
            return 2
        count[g] += 0 if ok else 1
    for g, n in count.items():
        print(f"{g}_failures = {n}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {ru.ru_utime + ru.ru_stime:.0f} CPU s in Icarus and cocotb")
    if tests == 0:
        print("logic: no test ran")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
