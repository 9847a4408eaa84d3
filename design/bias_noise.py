import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
from nincol import pn  # noqa: E402
from nincol.phase_noise import fm_noise_dbc  # noqa: E402
from nincol.sim import HARNESS, SimulationError, run_ngspice  # noqa: E402
from point import CELLS, CORNERS, header, spiceinit  # noqa: E402

CONDITIONS = {"tt": (25.0, 1.8, 1.2), "slow": (0.0, 1.71, 1.14), "fast": (85.0, 1.89, 1.26)}
BANDWIDTH = 1e3         # Hz, of each summary run at 1 MHz
SHOWN = 5               # devices listed for each line
SENSITIVITY = re.compile(r"^(\w+), vtune (\S+) V: (\w+) line (\S+) MHz/V", flags=re.M)


def devices(path):
    """(density in V/sqrt(Hz), {device: share of the power}) from one summary run written by print all."""
    if not path.is_file():
        raise SystemExit(f"bias_noise: {path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("onoise_total"):
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise SystemExit(f"bias_noise: {path}: unreadable line {line!r}") from None
    total = values.pop("onoise_total", None)
    if not total or not math.isfinite(total) or total <= 0:
        raise SystemExit(f"bias_noise: {path} holds no total")

    # A device's own entry is the one that no shorter name extends, such as _idid or _flicker.
    own = [name for name in values if not any(other != name and name.startswith(other + "_") for other in values)]
    shares = {}
    for name in own:
        parts = name[len("onoise_total_"):].split(".")
        shares[".".join(parts[2:-1]) if len(parts) > 3 else ".".join(parts)] = (values[name] / total) ** 2
    return total / math.sqrt(BANDWIDTH), shares


def pn_run(folder):
    """Current code, peak-Kvco vtune and {label: {line: df/dV in Hz/V}} from the command.log of a pn run."""
    log = folder / "command.log"
    if not log.is_file():
        raise SystemExit(f"bias_noise: {log} is missing")
    text = log.read_text()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", text, flags=re.M))
    sensitivities = {}
    for label, _, line, value in SENSITIVITY.findall(text):
        sensitivities.setdefault(label, {})[line] = float(value) * 1e6
    if "current_code" not in figures or "peak_kvco_vtune_v" not in figures or "mid" not in sensitivities:
        raise SystemExit(f"bias_noise: {log} lacks the code, the peak vtune or the line sensitivities")
    return int(figures["current_code"]), float(figures["peak_kvco_vtune_v"]), sensitivities


def run_point(folder, corner, cur, vtune):
    """{line: (density, shares)} of one corner at one code and vtune."""
    folder.mkdir(parents=True, exist_ok=True)
    temp, vdd, vcode = CONDITIONS[corner]
    (folder / "header.inc").write_text(header(*CORNERS[corner], temp, vdd, vcode, seed=None))
    (folder / "netlist.inc").write_text("".join(f".include {ROOT / 'circuits' / cell}.spice\n" for cell in CELLS)
                                        + "".join(f".include {ROOT / path}\n" for path in HARNESS))
    (folder / "point.inc").write_text(f".param cur={cur} vtune={vtune:g}\n")
    (folder / ".spiceinit").write_text(spiceinit())
    for line in pn.LINES:
        (folder / f"devices_{line}.txt").unlink(missing_ok=True)
    try:
        run_ngspice((ROOT / "design/bias_noise.sp").read_text(), folder, "bias_noise",
                    env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except SimulationError as failure:
        raise SystemExit(f"bias_noise: {failure}") from None
    return {line: devices(folder / f"devices_{line}.txt") for line in pn.LINES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 design/bias_noise.py",
                                     description="Noise of each bias line at 1 MHz and the devices that make it.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("runs", type=Path, nargs="*",
                        help="pn run folders (spec/pn/CORNER), for their codes, vtune and line sensitivities")
    parser.add_argument("--cur", type=int, default=7, help="current code without a pn run")
    parser.add_argument("--peak", type=float, default=0.425, help="peak-Kvco vtune without a pn run")
    arguments = parser.parse_args(argv)

    points = {}
    for run in arguments.runs:
        if run.name not in CONDITIONS:
            raise SystemExit(f"bias_noise: {run} is not a run folder of tt, slow or fast")
        cur, peak, sensitivities = pn_run(run)
        points[run.name] = (cur, {"mid": pn.PN_VTUNE, "peak_kvco": peak}, sensitivities)
    if not points:
        points = {corner: (arguments.cur, {"mid": pn.PN_VTUNE, "peak_kvco": arguments.peak}, {})
                  for corner in CONDITIONS}

    for corner, (cur, levels, sensitivities) in points.items():
        for label, vtune in levels.items():
            lines = run_point(arguments.folder / corner / label, corner, cur, vtune)
            print(f"{corner}, {label}, current code {cur}, vtune {vtune:g} V")
            for line, (density, shares) in lines.items():
                sensitivity = sensitivities.get(label, sensitivities.get("mid", {})).get(line)
                level = f"{fm_noise_dbc(sensitivity, density ** 2, pn.OFFSET):8.2f} dBc/Hz" if sensitivity else ""
                largest = sorted(shares.items(), key=lambda item: -item[1])[:SHOWN]
                print(f"  {line:9s} {density * 1e9:8.3f} nV/sqrt(Hz) {level}  "
                      + ", ".join(f"{name} {share * 100:.0f}%" for name, share in largest))
    return 0


if __name__ == "__main__":
    sys.exit(main())
