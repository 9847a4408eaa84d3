"""The core bench with the varactors' old source-drain path in place of the strap."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nincol import bench  # noqa: E402
from nincol.sim import run_ngspice  # noqa: E402

# OLD PATH
# Before the redraw each side's source-drain strips reached the other side only through a
# 0.6 um Metal2 drop of about 75 um and the bottom rail, which the review estimated at 12 ohm
# and 80 pH a side. The strap segments of the tree are replaced by that path.
OLD_R, OLD_L = 12.0, 80e-12
STRAPS = ("vhp", "vhn", "vlp", "vln")
SEGMENTS = ROOT / "build/routes/nincol_routes_segments.spice"  # written by make layout beside the folded tree


def per_segment(deck):
    """The deck with its folded route tree replaced by the form with one R and L for each segment."""
    if not SEGMENTS.is_file():
        raise SystemExit(f"strap: {SEGMENTS} is missing; run make layout")
    tree = re.search(r"^\.subckt nincol_routes .*?^\.ends nincol_routes$", SEGMENTS.read_text(), flags=re.M | re.S)
    deck, found = re.subn(r"^\.subckt nincol_routes .*?^\.ends nincol_routes$", lambda _: tree.group(0), deck,
                          flags=re.M | re.S | re.I)
    if tree is None or found != 1:
        raise SystemExit("strap: the deck or the segment tree has no single subcircuit nincol_routes")
    return deck


def old_path(deck):
    deck = per_segment(deck)
    for name in STRAPS:
        deck, found = re.subn(rf"^(R{name} \S+ \S+) \S+ tc1=\S+$", rf"\1 {OLD_R:g}", deck, flags=re.M)
        deck, also = re.subn(rf"^(L{name} \S+ \S+) \S+$", rf"\1 {OLD_L:g}", deck, flags=re.M)
        if found != 1 or also != 1:
            raise SystemExit(f"strap: the deck has no single R{name} and L{name}")
        deck = re.sub(rf"^K\w+ (L{name} \S+|\S+ L{name}) \S+$", "", deck, flags=re.M)
    return deck


def main():
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.spice").write_text((run / "cells.spice").read_text())
    (out / ".spiceinit").write_text((run.parent.parent.parent / "spice/.spiceinit").read_text())
    run_ngspice(old_path((run / "run.sp").read_text()), out, "run")
    for label, folder in (("strap", run), ("old path", out)):
        print(f"{label}:")
        for name, state in bench.CORE_RUNS:
            wave = bench.read_wrdata(folder / name)
            t, tank = wave["time"], wave["v(bp)"] - wave["v(bn)"]
            settled = bench.CORE_SETTLED[state]
            try:
                print(f"f{state}_ghz = {bench.measure.frequency(t, tank, t_from=settled) / 1e9:.4f}")
                print(f"tank{state}_vpk = {bench.measure.amplitude(t, tank, t_from=settled):.4f}")
            except ValueError as failure:
                peak = abs(tank[t >= settled]).max()
                print(f"no oscillation{state.replace('_', ' at ')} ({failure}), peak {peak:.4f} V after {settled * 1e9:g} ns")


if __name__ == "__main__":
    main()
