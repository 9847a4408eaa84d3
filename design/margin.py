"""Start-up margin of the core, -G_pair / G_tank where the tank's susceptance crosses zero."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from point import CORNERS, header, spiceinit

ROOT = Path(__file__).resolve().parent.parent
# p-side devices of each group, each fed from bp through its own sense source
GROUPS = {"pair": ("xq1", "xc1p"), "varactor": ("xclp", "xchp"), "bank": ("xcb0p", "xcb1p", "xcb2p")}
CODES = range(8)
TUNES = (0.0, 0.6, 1.2)
BUDGET = {"tt": 2.0, "slow": 1.5, "fast": 1.5}

# code level and (temperature, supplies) of each corner
POINTS = {
    "tt": (1.2, ((25, (1.8,)),)),
    "slow": (1.14, ((0, (1.71, 1.89)), (85, (1.71, 1.89)))),
    "fast": (1.26, ((0, (1.71, 1.89)), (85, (1.71, 1.89)))),
}


def split_core(text):
    """The core with each group's p side behind a zero-volt source, so its current can be read."""
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        for group, devices in GROUPS.items():
            if words and words[0] in devices and "bp" in words:
                line = " ".join(f"sense{group}" if word == "bp" else word for word in words)
                found.add(words[0])
        if words and words[0] == ".ends":
            lines += [f"vsense{group} bp sense{group} 0" for group in GROUPS]
        lines.append(line)
    missing = {device for devices in GROUPS.values() for device in devices} - found
    if missing:
        raise SystemExit(f"margin: no {', '.join(sorted(missing))} on bp in the core")
    return "\n".join(lines) + "\n"


def corner_header(name, temperature, supply, level):
    return header(*CORNERS[name], temperature, supply, level, seed=None, one_param_line=True)


def simulate(folder, name, temperature, supplies, level):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "margin.dat").unlink(missing_ok=True)
    (folder / "header.inc").write_text(corner_header(name, temperature, supplies[0], level))
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "core_split.spice").write_text(split_core((ROOT / "circuits/nincol_core.spice").read_text()))
    deck = (ROOT / "design/margin.sp").read_text()
    deck = deck.replace("SUPPLIES", " ".join(f"{supply:g}" for supply in supplies)).replace("LEVEL", f"{level:g}")
    deck = deck.replace("../../", f"{os.path.relpath(ROOT, folder)}/")
    (folder / "margin.sp").write_text(deck)
    with open(folder / "margin.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "margin.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "SPICE_USERINIT_DIR": "."})
    return result.returncode


def margins(folder, supplies):
    """One row per supply, band code and vtune: frequency, -G_pair/G_tank, then G of pair, tank, varactor, bank."""
    log = (folder / "margin.log").read_text()
    # Every operating point opens with a singular-matrix warning and gmin stepping, so only a
    # stepping that gives up counts as a failure.
    if re.search(r"error|stepping failed|simulation\(s\) aborted|timestep too small|no convergence", log, re.I):
        raise SystemExit(f"margin: a simulation failed, see {folder / 'margin.log'}")
    cases = [(float(a), int(b), float(c)) for a, b, c in re.findall(r"^case (\S+) (\S+) (\S+)$", log, re.M)]
    expected = [(supply, code, tune) for supply in supplies for code in CODES for tune in TUNES]
    if len(cases) != len(expected) or any(abs(a[0] - b[0]) > 1e-6 or a[1:] != b[1:] for a, b in zip(cases, expected)):
        raise SystemExit(f"margin: {folder / 'margin.log'} holds {len(cases)} of {len(expected)} cases")
    rows = np.loadtxt(folder / "margin.dat", usecols=(0, 1, 2, 3, 4, 5))
    blocks = np.split(rows, len(cases))
    table = []
    for case, block in zip(cases, blocks):
        frequency, gpair, gtank, gvaractor, gbank, btotal = block.T
        rising = np.nonzero((btotal[:-1] < 0) & (btotal[1:] >= 0))[0]
        if len(rising) == 0:
            raise SystemExit(f"margin: no resonance between 35 and 85 GHz at {case} in {folder}")
        i = rising[0]
        share = -btotal[i] / (btotal[i + 1] - btotal[i])
        at = lambda values: values[i] + share * (values[i + 1] - values[i])
        table.append((*case, at(frequency) / 1e9, -at(gpair) / at(gtank),
                      *(at(g) * 1e3 for g in (gpair, gtank, gvaractor, gbank))))
    return table


def main(argv):
    names = argv[1:] or list(POINTS)
    build = ROOT / "build/design/margin"
    jobs = []
    for name in names:
        level, points = POINTS[name]
        for temperature, supplies in points:
            jobs.append((name, temperature, supplies, build / f"{name}_{temperature}C", level))
    with ThreadPoolExecutor(2) as pool:
        codes = list(pool.map(lambda job: simulate(job[3], job[0], job[1], job[2], job[4]), jobs))
    failed = False
    least = {}
    print(f"{'corner':>6} {'temp':>4} {'vdd':>5} {'band':>4} {'vtune':>5} {'f_ghz':>7} {'margin':>7} "
          f"{'gpair_ms':>9} {'gtank_ms':>9} {'gvar_ms':>8} {'gbank_ms':>8}")
    for job, code in zip(jobs, codes):
        name, temperature, supplies, folder = job[:4]
        if code != 0:
            print(f"margin: ngspice exit {code} in {folder}")
            failed = True
            continue
        for supply, band, tune, frequency, margin, gpair, gtank, gvaractor, gbank in margins(folder, supplies):
            print(f"{name:>6} {temperature:4d} {supply:5.2f} {band:4d} {tune:5.1f} {frequency:7.2f} {margin:7.2f} "
                  f"{gpair:9.3f} {gtank:9.3f} {gvaractor:8.3f} {gbank:8.3f}")
            if name not in least or margin < least[name][0]:
                least[name] = (margin, temperature, supply, band, tune)
    for name, (margin, temperature, supply, band, tune) in least.items():
        verdict = "meets" if margin >= BUDGET[name] else "MISSES"
        print(f"least margin {name}: {margin:.2f} at {temperature} C, {supply:g} V, band {band}, vtune {tune:g} V, "
              f"{verdict} the budget of {BUDGET[name]:g}")
    return 1 if failed or len(least) != len(names) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
