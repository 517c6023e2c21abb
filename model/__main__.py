"""python3 -m model RECORD.json [--bits N] [--ffe P] [--rj PS] [--ber B]

Prints the model's eyes at one corner as `name = number` lines (notes start with '#'): the
FFE code picked on the pattern eye (or the one given), the pattern eye, and the statistical
eye's width and height at the BER, an estimate that assumes the stated RJ."""
import argparse
import sys

from model import gigdq_model as gm


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model")
    ap.add_argument("record")
    ap.add_argument("--bits", type=int, default=None, help="lane bits (default: the lane's)")
    ap.add_argument("--ffe", type=int, default=None, help="FFE code (default: pick_ffe)")
    ap.add_argument("--rj", type=float, default=5.0, help="random jitter, ps rms")
    ap.add_argument("--ber", type=float, default=1e-12)
    a = ap.parse_args(argv)
    try:
        c = gm.Corner.load(a.record)
    except gm.ModelInputError as e:
        print(f"model: {e}", file=sys.stderr)
        return 2
    ffe = gm.pick_ffe(c, a.bits) if a.ffe is None else a.ffe
    pe = gm.pattern_eye(c, a.bits, ffe)
    se = gm.stat_eye(c, ffe, rj_ps=a.rj, ber=a.ber)
    print(f"# model: corner {c.name}{' (SYNTHETIC record)' if c.synthetic else ''}, "
          f"{a.record}")
    print(f"# pattern eye: {pe['bits']} lane bits, from bit 16, aggressors on, "
          f"vref {c.vref} V; FFE {'picked' if a.ffe is None else 'given'}")
    print(f"# statistical eye: {se['note']}")
    print(f"# {gm.psdl_note(c)}")
    print(f"# replica edges: {c.replica_source}")
    print(f"ffe = {ffe}")
    print(f"eye_height_mv = {pe['height_mv']:.1f}")
    print(f"eye_width_ui = {pe['width_ui']:.4f}")
    print(f"eye_width_1e12_ui = {se['width_ui']:.4f}")
    print(f"eye_height_1e12_mv = {se['height_mv']:.1f}")
    print(f"rj_ps = {a.rj:g}")
    print(f"psdl_stage_ps = {c.stage_ps:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
