"""`python3 tests/logic/make_records.py [CORNER ...]` writes tests/logic/records/CORNER.json: the
corner's measurement record on transistors (benches/gigdq.py record: slice chords, comparator,
ZQ training, pulses, crosstalk, trim curve, edges), for the logic's cocotb cases. Generated,
committed with this generator; rerun after a change to a block the record measures."""
import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUT = os.path.join(ROOT, "tests", "logic", "records")


def main(corners):
    os.makedirs(OUT, exist_ok=True)
    for corner in corners:
        subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gigdq.py"), "record",
                        "--corner", corner], cwd=ROOT, check=True)
        with open(os.path.join(ROOT, "build", "gigdq", "record", corner, "record.json")) as f:
            rec = json.load(f)
        rec["generated"] = ("tests/logic/make_records.py from benches/gigdq.py record "
                            f"--corner {corner}")
        with open(os.path.join(OUT, f"{corner}.json"), "w") as f:
            json.dump(rec, f, indent=None, separators=(",", ":"))


if __name__ == "__main__":
    main(sys.argv[1:] or ["tt", "ss_hot", "ff_cold"])
