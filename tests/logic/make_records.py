"""`python3 tests/logic/make_records.py [--from DIR] [CORNER ...]` writes
tests/logic/records/CORNER.json: the corner's measurement record on transistors (slice chords,
comparator, ZQ training, trims per path, phase and edge, main, replica and pad_mon edges, psdl),
for the logic's cocotb cases. By default it runs `benches/gigdq.py record --corner CORNER`; with --from DIR
it takes DIR/CORNER/record.json, written by a record or lane bench run (benches/gigdq.py, by hand
or under signoff), which measures the same blocks in the same order before its training. Generated, committed with this generator; rerun after a change to a block the record
measures."""
import argparse
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUT = os.path.join(ROOT, "tests", "logic", "records")
PARTS = ("corner", "vdd", "vddq", "temp", "runs", "slice", "zq_cmp", "trim", "skew", "edges",
         "psdl")
# edges: the main path to the pad, dmain, the replica path, and pad_mon's out at swap 0 and 1
EDGES = ("main", "dmain", "replica", "pm_s0", "pm_s1")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--from", dest="src", help="take DIR/CORNER/record.json of a record or "
                                                "lane run")
    ap.add_argument("corners", nargs="*", default=["tt", "ss_hot", "ff_cold"])
    a = ap.parse_args()
    os.makedirs(OUT, exist_ok=True)
    for corner in a.corners:
        if a.src:
            path = os.path.join(a.src, corner, "record.json")
            with open(path) as f:
                runs = sorted(set(v.split(" in ")[-1] for v in json.load(f)["runs"].values()))
            how = f"{os.path.relpath(path, ROOT)}, its decks run in {', '.join(runs)}"
        else:
            subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gigdq.py"), "record",
                            "--corner", corner], cwd=ROOT, check=True)
            path = os.path.join(ROOT, "build", "gigdq", "record", corner, "record.json")
            how = f"benches/gigdq.py record --corner {corner}"
        with open(path) as f:
            full = json.load(f)
        missing = [k for k in PARTS if k not in full]
        if missing:
            sys.exit(f"{path} has no {', '.join(missing)}")
        missing = [k for k in EDGES if k not in full["edges"]]
        if missing:
            sys.exit(f"{path} has no edges.{', edges.'.join(missing)}")
        rec = {k: full[k] for k in PARTS}
        rec["generated"] = f"tests/logic/make_records.py from {how}"
        with open(os.path.join(OUT, f"{corner}.json"), "w") as f:
            json.dump(rec, f, indent=None, separators=(",", ":"))


if __name__ == "__main__":
    main()
