"""    python3 benches/lane_crossed.py build/signoff/lane_crossed build/lane_crossed/summary.md

One row a corner and sample, from each run's command.log (spec/lane_mm/CORNER_sample_N); a log
that lacks a figure gives a 'no figure' row and exit status 1.
"""
import glob
import os
import re
import sys

FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$", re.M)
COLS = [("zq_pu", "ZQ pu"), ("zq_pd", "ZQ pd"), ("errors", "errors"), ("bits_checked", "bits"),
        ("eye_height_mv", "eye (mV)"), ("eye_width_ui", "eye (UI)"),
        ("sample_offset_r_ps", "offset r (ps)"), ("sample_offset_f_ps", "offset f (ps)")]
CORNERS = ["tt_cold_low", "tt_cold_high", "tt_hot_low", "tt_hot_high", "ss_cold_low",
           "ss_cold_high", "ss_hot_low", "ss_hot_high", "ff_cold_low", "ff_cold_high",
           "ff_hot_low", "ff_hot_high"]


def main():
    run, out = sys.argv[1], sys.argv[2]
    runs = sorted(glob.glob(os.path.join(run, "spec", "lane_mm", "*_sample_*")))
    if not runs:
        print(f"lane_crossed.py: no lane_mm runs under {run}")
        return 1
    rows, bad = [], 0
    for folder in sorted(runs, key=lambda f: (CORNERS.index(os.path.basename(f).rsplit("_sample_", 1)[0])
                                              if os.path.basename(f).rsplit("_sample_", 1)[0] in CORNERS
                                              else 99, int(f.rsplit("_", 1)[1]))):
        corner, sample = os.path.basename(folder).rsplit("_sample_", 1)
        log = os.path.join(folder, "command.log")
        figs = dict((m.group(1), m.group(2)) for m in FIG.finditer(open(log).read())) \
            if os.path.exists(log) else {}
        missing = [k for k, _ in COLS if k not in figs]
        if missing:
            bad += 1
            rows.append(f"| {corner} | {sample} | no figure: {', '.join(missing)} |" + " |" * (len(COLS) - 1))
            continue
        rows.append(f"| {corner} | {sample} | " + " | ".join(figs[k] for k, _ in COLS) + " |")
    head = "| corner | sample | " + " | ".join(h for _, h in COLS) + " |\n" + "|---" * (len(COLS) + 2) + "|\n"
    text = (f"make lane-crossed: lane_mm runs in {run} (signoff/lane_crossed.toml)\n\n"
            + head + "\n".join(rows) + "\n")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as f:
        f.write(text)
    print(text)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
