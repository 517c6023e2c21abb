"""    python3 benches/crossed.py BENCH[,BENCH] [--corner ss_cold,ff_hot_low,...] [--committed]
    python3 benches/crossed.py --table

Crossed corners (doc/crossed_corners.md), outside sign-off and CI: each run is
benches/plain_run.py's, tagged, in build/plain/DECK/CORNER-crossed with a crossed.txt (command,
deck and commit, start, time taken). --committed runs the deck as committed at HEAD (a `git show`
copy under build/crossed/) while the working copy is being edited. --table prints the figures of
every run so far beside the limits of the rows in signoff/gigdq.toml.
"""
import argparse
import contextlib
import datetime
import io
import os
import subprocess
import sys
import tomllib

import plain_run

ROOT = plain_run.ROOT
TAG = "crossed"
LOCKED = ["tt", "ss_hot", "ff_cold"]
CROSSED = ["ss_cold", "ff_hot_low", "ss_resbcs", "ff_reswcs"]

# bench: blocks, figures beside the rows' own (no row: the block's function), default corners
BENCHES = {
    "clk": ("clkdiv, ser8to4", ["clkbuf_delay_ps"], LOCKED + CROSSED),
    "dly": ("phase_dly", ["dly_base_ps", "dly_step_min_ps"], LOCKED + CROSSED),
    "split": ("mux4", ["post_skew_ps", "mux_delay_ps", "mux_dcd_ps"], LOCKED + CROSSED),
    "trim": ("mux4", ["trim_delay0_ps", "trim_step_min_ps"], ["ss_cold", "ff_hot_low"]),
    "predrv": ("predrv", ["predrv_delay_ps", "predrv_edge_ps", "dcd_step_max_ps",
                          "dcd_step_min_ps"], LOCKED + CROSSED),
    "slice": ("sst_slice", ["r_pu_chord_ohm", "r_pd_chord_ohm", "pu_step_min_pct",
                            "pd_step_min_pct"], LOCKED + CROSSED),
    "rx": ("odt60, dqs_rx, sa_slicer", ["odt_ohm", "dqsrx_i_ua", "dqs_pad_duty_pct"],
           LOCKED + CROSSED),
    "zq_cmp": ("zq_cmp", ["zq_cmp_polarity", "zq_cmp_polarity_s1", "zq_cmp_offset_s0_mv",
                          "zq_cmp_offset_s1_mv", "zq_cmp_after_swap_pct", "zq_cmp_divider_mv"],
               LOCKED + CROSSED),
    "zq_slice": ("sst_slice (chords)", ["pu_chord_0", "pu_chord_16", "pu_chord_31",
                                        "pu_code_960", "pd_chord_0", "pd_chord_16",
                                        "pd_chord_31", "pd_code_960"], LOCKED + CROSSED),
}


def rows():
    """bench -> [(row, figure, limit text)] from the project's [[spec]] rows."""
    spec = tomllib.load(open(os.path.join(ROOT, "signoff", "gigdq.toml"), "rb"))
    out = {}
    for r in spec.get("spec", []):
        bench, _, fig = r["figure"].partition(".")
        lim = " ".join(f"{k} {r[k]}" for k in ("min", "max") if k in r) + f" {r.get('unit', '')}"
        if "corners" in r:
            lim += " (" + ",".join(r["corners"]) + ")"
        out.setdefault(bench, []).append((r["name"], fig, lim.strip()))
    return out


def figures(log):
    """name -> value of the `name = number` lines of a run log, as plain_run prints them."""
    f = {}
    for line in open(log):
        if " = " in line and not line.startswith(" "):
            name, _, val = line.partition(" = ")
            try:
                f[name.strip()] = float(val.split()[0])
            except (ValueError, IndexError):
                pass
    for side in ("pu", "pd"):  # zq_slice: lowest code whose chord reaches 960 ohm (-1: none)
        chords = [f.get(f"{side}_chord_{n}") for n in range(32)]
        if all(c is not None for c in chords):
            f[f"{side}_code_960"] = next((n for n, c in enumerate(chords) if c <= 960), -1)
    return f


def run(bench, corner, committed):
    deck = os.path.join("benches", bench + ".sp")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--short", "--", deck, "cells", "spice"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.split("\n")
    source = f"{deck} at {head}" + "".join(f"; {d.strip()}" for d in dirty if d.strip())
    if committed:
        copy = os.path.join(ROOT, "build", "crossed", "HEAD-" + head, bench + ".sp")
        os.makedirs(os.path.dirname(copy), exist_ok=True)
        text = subprocess.run(["git", "show", f"HEAD:{deck}"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout
        open(copy, "w").write(text)
        source = source.replace(f"{deck} at {head}",
                                f"{deck} as committed at {head} ({os.path.relpath(copy, ROOT)})")
        deck = copy
    argv = [deck, "--corner", corner, "--tag", TAG]
    sys.argv = ["plain_run.py"] + argv
    out = io.StringIO()
    start = datetime.datetime.now(datetime.timezone.utc)
    with contextlib.redirect_stdout(out):
        rc = plain_run.main()
    took = (datetime.datetime.now(datetime.timezone.utc) - start).total_seconds()
    folder = os.path.join(ROOT, "build", "plain", bench, f"{corner}-{TAG}")
    with open(os.path.join(folder, "crossed.txt"), "w") as f:
        f.write(f"command: python3 benches/plain_run.py {' '.join(argv)}\n"
                f"deck: {source}\nstarted: {start:%Y-%m-%d %H:%M} UTC\n"
                f"took: {took:.0f} s\nngspice: {'ok' if rc == 0 else 'failed'}\n")
    missing = [fig for _, fig, _ in rows().get(bench, [])] + BENCHES[bench][1]
    got = figures(os.path.join(folder, "run.log"))
    missing = [m for m in missing if m not in got]
    print(f"{bench} at {corner}: {os.path.relpath(folder, ROOT)}"
          + ("" if rc == 0 else " (ngspice failed)")
          + (f"; missing {', '.join(missing)}" if missing else ""))
    return 1 if rc or missing else 0


def table():
    spec = rows()
    corners = LOCKED + CROSSED
    print("| block | bench | figure | limit | " + " | ".join(corners) + " |")
    print("|---" * (4 + len(corners)) + "|")
    notes = []
    for bench, (blocks, extra, _) in BENCHES.items():
        runs = {}
        for c in corners:
            folder = os.path.join(ROOT, "build", "plain", bench, f"{c}-{TAG}")
            log, rec = os.path.join(folder, "run.log"), os.path.join(folder, "crossed.txt")
            if os.path.exists(log) and os.path.exists(rec):
                runs[c] = figures(log)
                info = open(rec).read()
                notes.append(f"{os.path.relpath(folder, ROOT)}: " + "; ".join(info.splitlines()))
            elif os.path.exists(log):
                runs[c] = None
        lines = [(fig, lim) for _, fig, lim in spec.get(bench, [])] + [(f, "") for f in extra]
        for fig, lim in lines:
            cells = []
            for c in corners:
                if c not in runs:
                    cells.append("not run")
                elif runs[c] is None:
                    cells.append("running")
                elif fig not in runs[c]:
                    cells.append("failed")
                else:
                    cells.append(f"{runs[c][fig]:.4g}")
            print(f"| {blocks} | {bench} | {fig} | {lim} | " + " | ".join(cells) + " |")
    print()
    for n in notes:
        print(n)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("bench", nargs="?", default="")
    ap.add_argument("--corner", default="", help="comma list; default: the bench's own")
    ap.add_argument("--committed", action="store_true")
    ap.add_argument("--table", action="store_true")
    a = ap.parse_args()
    if a.table:
        table()
        return 0
    rc = 0
    for bench in a.bench.split(","):
        if bench not in BENCHES:
            print(f"unknown bench {bench!r}; known: {', '.join(BENCHES)}")
            return 2
        for c in a.corner.split(",") if a.corner else BENCHES[bench][2]:
            if c not in plain_run.CORNERS:
                print(f"unknown corner {c!r}")
                return 2
            rc |= run(bench, c, a.committed)
    return rc


if __name__ == "__main__":
    sys.exit(main())
