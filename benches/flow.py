import glob
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = "results/ihp-sg13g2/gigdq_logic/base"
REPORTS = "reports/ihp-sg13g2/gigdq_logic/base"
THREADS = 2


def say(text):
    print(f"# flow: {text}", flush=True)


def make(work, target):
    log = os.path.join(work, f"make_{target}.log")
    cmd = ["make", "-f", "flow/Makefile", f"FLOW_WORK={work}", f"NUM_CORES={THREADS}", target]
    say(f"{' '.join(cmd)} (log {log})")
    with open(log, "w") as f:
        rc = subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode
    if rc:
        with open(log) as f:
            tail = f.readlines()[-20:]
        say(f"make {target} failed (exit {rc}); its log ends:")
        for line in tail:
            print("#   " + line.rstrip())
    return rc == 0


def slacks(path):
    found = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"(setup|hold)_slack (slow|fast) (-?[0-9.]+)$", line.strip())
            if m:
                found[(m.group(1), m.group(2))] = float(m.group(3))
    if len(found) != 4:
        raise ValueError(f"{path} holds {len(found)} of the 4 slacks")
    return found


def drc_count(run_dir):
    dbs = sorted(glob.glob(os.path.join(run_dir, "*.lyrdb")))
    if not dbs:
        raise ValueError(f"no .lyrdb in {run_dir}")
    total, rules = 0, {}
    for db in dbs:
        items = ET.parse(db).getroot().find("items")
        if items is None:
            raise ValueError(f"{db} has no items list")
        for item in items.findall("item"):
            rule = item.findtext("category", "?").strip("'")
            rules[rule] = rules.get(rule, 0) + 1
            total += 1
    return total, rules, dbs


def design_figures(path):
    text = open(path).read()
    m = re.search(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", text)
    return (m.group(1), m.group(2)) if m else (None, None)


def main():
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    work = os.path.join(base, "flow")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    say(f"run folder {work}; ORFS {os.environ.get('FLOW_HOME', '/opt/orfs/flow')}, "
        f"platform ihp-sg13g2, corners slow (1.08 V, 125 C) and fast (1.32 V, -40 C), "
        f"{THREADS} threads")
    t0 = time.time()
    for target in ("flow", "sta", "drc"):
        if not make(work, target):
            return 1
    wall = time.time() - t0
    try:
        s = slacks(os.path.join(work, REPORTS, "slack.txt"))
        drc, rules, dbs = drc_count(os.path.join(work, "drc"))
    except (OSError, ValueError, ET.ParseError) as e:
        say(f"a report could not be read: {e}")
        return 1
    area, util = design_figures(os.path.join(work, REPORTS, "sta.log"))
    cells = None
    with open(os.path.join(work, REPORTS, "sta.log")) as f:
        for line in f:
            m = re.match(r"cells (\d+)$", line.strip())
            if m:
                cells = m.group(1)
    say(f"slacks from {os.path.join(work, REPORTS, 'slack.txt')} (flow/sta.tcl on "
        f"{os.path.join(work, RESULTS, '6_final.odb')} with its SPEF)")
    for (kind, corner), v in sorted(s.items()):
        say(f"  {kind} {corner} {v:.3f} ns")
    say(f"DRC of {os.path.join(work, RESULTS, '6_final.gds')}, the kit's run_drc.py, main rules, "
        f"no density: {', '.join(os.path.basename(d) for d in dbs)}")
    for rule, n in sorted(rules.items()):
        say(f"  {rule} {n}")
    say(f"{cells} cells, {area} um2 of cells, {util} % of the core (openroad report_design_area)")
    print(f"setup_slack_ns = {min(s[('setup', 'slow')], s[('setup', 'fast')]):.3f}")
    print(f"hold_slack_ns = {min(s[('hold', 'slow')], s[('hold', 'fast')]):.3f}")
    print(f"drc_violations = {drc}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"{ru.ru_utime + ru.ru_stime:.0f} CPU s, {wall:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
