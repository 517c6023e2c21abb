"""Run a bench deck in plain ngspice with a chosen mix of views, outside sign-off.

Used while closing the lane on behavioural blocks and swapping in transistors one block at a
time (`make lane-mix BEHAV="mux4 predrv"`); sign-off (`signoff sim` / `signoff run`) always
simulates the transistor netlists, and nothing here feeds it.

    python3 benches/plain_run.py benches/lane.sp --corner tt --behav mux4,predrv [--tag NAME]
           [--post "python3 benches/lane_post.py"] [--param ffe=3]

The run folder is build/plain/DECK/CORNER[-TAG]; the deck's $ROOT becomes the project root.
"""
import argparse
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NG = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice"

CORNERS = {  # the locked corners (signoff/gigdq.limits.toml)
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt",
               vdd=1.2, temp=27),
    "ss_hot": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss",
                   vdd=1.14, temp=125),
    "ff_cold": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff",
                    vdd=1.26, temp=-40),
    # crossings inside the specification's ranges, outside sign-off (doc/crossed_corners.md)
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss",
                    vdd=1.14, temp=-40),
    "ff_hot_low": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff",
                       vdd=1.14, temp=125),
    "ss_resbcs": dict(mos="mos_ss", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ss",
                      vdd=1.14, temp=125),
    "ff_reswcs": dict(mos="mos_ff", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ff",
                      vdd=1.26, temp=-40),
}


def subckts(paths):
    """The .subckt blocks of the given netlists, each name once (its first definition): xschem
    writes a sub-cell into every netlist that uses it, and ngspice misreads a repeated one."""
    seen, out = set(), []
    for path in paths:
        block, name = [], None
        for line in open(path):
            low = line.lower()
            if low.startswith(".subckt"):
                name, block = low.split()[1], [line]
            elif name is not None:
                block.append(line)
                if low.startswith(".ends"):
                    if name not in seen:
                        seen.add(name)
                        out.append("".join(block))
                    name = None
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--behav", default="", help="comma list of blocks taken from behav/, or all")
    ap.add_argument("--tag", default="")
    ap.add_argument("--post", default="")
    ap.add_argument("--param", action="append", default=[], help="NAME=VALUE, appended as .param")
    a = ap.parse_args()
    c = CORNERS[a.corner]
    name = os.path.splitext(os.path.basename(a.deck))[0]
    run = os.path.join(ROOT, "build", "plain", name, a.corner + (f"-{a.tag}" if a.tag else ""))
    os.makedirs(run, exist_ok=True)
    for f in glob.glob(os.path.join(run, "*")):
        if os.path.isfile(f):
            os.remove(f)
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for o in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
            f.write(f"osdi {NG}/osdi/{o}.osdi\n")

    behav = set(a.behav.replace(",", " ").split())
    cells = []
    for path in sorted(glob.glob(os.path.join(ROOT, "behav", "*.spice"))):
        blk = os.path.splitext(os.path.basename(path))[0]
        if "all" in behav or blk in behav:
            cells.append(path)
    taken = {os.path.splitext(os.path.basename(p))[0] for p in cells}
    for path in sorted(glob.glob(os.path.join(ROOT, "build", "netlist", "*.spice"))):
        blk = os.path.splitext(os.path.basename(path))[0]
        if blk not in taken:
            cells.append(path)

    deck = open(os.path.join(ROOT, a.deck)).read().replace("$ROOT", ROOT)
    title, _, body = deck.partition("\n")
    head = [title + f" (plain run at {a.corner}; behavioural: {','.join(sorted(taken)) or 'none'})",
            f".lib {NG}/models/cornerMOSlv.lib {c['mos']}",
            f".lib {NG}/models/cornerRES.lib {c['res']}",
            f".lib {NG}/models/cornerCAP.lib {c['cap']}",
            f".temp {c['temp']}",
            f".param vdd={c['vdd']}", f".param vddq={c['vdd']}"]
    with open(os.path.join(run, "cells.spice"), "w") as f:
        f.write(subckts(cells))
    head.append(f".include {os.path.join(run, 'cells.spice')}")
    with open(os.path.join(run, "run.sp"), "w") as f:
        # deck parameters given here go last, so they override the deck's own defaults
        tail = "".join(f".param {p}\n" for p in a.param)
        f.write("\n".join(head) + "\n" + body.replace("\n.end\n", "\n" + tail + ".end\n"))
    env = dict(os.environ, SIGNOFF_DIR=run, SIGNOFF_CORNER=a.corner,
               SIGNOFF_VDD=str(c["vdd"]), SIGNOFF_TEMP=str(c["temp"]))
    with open(os.path.join(run, "run.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                           stderr=subprocess.STDOUT, env=env)
    out = open(os.path.join(run, "run.log")).read()
    for line in out.splitlines():
        if " = " in line and not line.startswith(" "):
            print(line)
    if r.returncode != 0:
        print(f"ngspice failed ({r.returncode}); see {run}/run.log")
        return 1
    if a.post:
        p = subprocess.run(a.post, shell=True, cwd=ROOT, env=env)
        return p.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
