import argparse
import math
import os
import sys
from pathlib import Path

from point import header, spiceinit

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nincol.sim import SimulationError, run_ngspice  # noqa: E402
from nincol.waveform import read_wrdata  # noqa: E402

FREQUENCY = 62e9
BITS = range(3)
VDD = 1.8
LEVEL = 1.2  # band pin level of the typical corner
RATIO_BUDGET = 1.8
Q_BUDGET = 12.0


def admittances(path):
    """Complex admittance of each bit from one wrdata file of bank.sp."""
    names = [f"{part}{bit}" for bit in BITS for part in ("g", "b")]
    columns = read_wrdata(path, names)
    if len(columns["frequency"]) != 1:
        raise ValueError(f"{path}: {len(columns['frequency'])} rows, one expected")
    if abs(columns["frequency"][0] - FREQUENCY) > 1.0:
        raise ValueError(f"{path}: read at {columns['frequency'][0]:g} Hz, not {FREQUENCY:g}")
    return [complex(columns[f"g{bit}"][0], columns[f"b{bit}"][0]) for bit in BITS]


def quality(admittance):
    if admittance.real <= 0 or admittance.imag <= 0:
        raise ValueError(f"branch admittance {admittance:.4g} S is not a lossy capacitance")
    return admittance.imag / admittance.real


def simulate(folder, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    for state in ("off", "on"):
        (folder / f"bank_{state}.dat").unlink(missing_ok=True)
    (folder / "header.inc").write_text(header("tt", "typ", "typ", 25, VDD, LEVEL, seed=None, one_param_line=True))
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "netlists.inc").write_text(f".include {netlist}\n.include {ROOT / 'circuits/nincol_routes.spice'}\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    run_ngspice((ROOT / "design/bank.sp").read_text(), folder, "bank", env=environment)
    return admittances(folder / "bank_off.dat"), admittances(folder / "bank_on.dat")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 design/bank.py")
    parser.add_argument("folder", type=Path)
    parser.add_argument("netlist", type=Path, help="core netlist with subcircuit nincol_core")
    arguments = parser.parse_args(argv)

    netlist = arguments.netlist.resolve()
    if not netlist.is_file() or ".subckt nincol_core " not in netlist.read_text().lower():
        print(f"bank: {arguments.netlist} is missing or holds no subcircuit nincol_core", file=sys.stderr)
        return 1
    try:
        off, on = simulate(arguments.folder.resolve(), netlist)
        rows = [(bit, on[bit].imag, off[bit].imag, quality(on[bit]), quality(off[bit])) for bit in BITS]
    except (SimulationError, ValueError) as failure:
        print(f"bank: {failure}", file=sys.stderr)
        return 1

    omega = 2 * math.pi * FREQUENCY
    print(f"bank: {arguments.netlist}, tt, 25 C, vdd {VDD:g} V, band pin {LEVEL:g} V on and 0 V off, "
          f"{FREQUENCY / 1e9:g} GHz")
    print("bank: Y = (I_p - I_n) / 2 / (V_p - V_n) at bp_bk and bn_bk, C = Im(Y) / w, Q = Im(Y) / Re(Y)")
    print(f"{'bit':>3} {'con_ff':>7} {'coff_ff':>7} {'ratio':>6} {'q_on':>6} {'q_off':>6}  budget")
    for bit, susceptance_on, susceptance_off, q_on, q_off in rows:
        ratio = susceptance_on / susceptance_off
        verdicts = [f"ratio {'meets' if ratio >= RATIO_BUDGET else 'MISSES'} {RATIO_BUDGET:g}",
                    f"q_on {'meets' if q_on >= Q_BUDGET else 'MISSES'} {Q_BUDGET:g}"]
        print(f"{bit:>3} {susceptance_on / omega * 1e15:7.2f} {susceptance_off / omega * 1e15:7.2f} {ratio:6.2f} "
              f"{q_on:6.1f} {q_off:6.1f}  {', '.join(verdicts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
