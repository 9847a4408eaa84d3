import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nincol.sim import HARNESS, ROUTES, Corner, SimulationError, run_ngspice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CELLS = ("nincol_core", "nincol_tail", "nincol_bias", "nincol_buffer", "nincol_detector")
DECKS = ("osc", "startup")

# PROCESS CORNERS
# MOS process, passives and HBT section of each named corner
CORNERS = {"tt": ("tt", "typ", "typ"), "slow": ("ss", "wcs", "wcs"), "fast": ("ff", "bcs", "bcs")}


def sheet_resistances(corner):
    """rsh_* of one resistor corner, as the kit's cornerRES.lib sets them."""
    text = (KIT / "models/cornerRES.lib").read_text()
    section = re.search(rf"^\.LIB res_{corner}\s*$(.*?)^\.ENDL", text, flags=re.M | re.S | re.I)
    if section is None:
        raise SystemExit(f"point: cornerRES.lib has no section res_{corner}")
    values = dict(re.findall(r"^\s*\.param\s+(rsh_\w+)\s*=\s*(\S+)", section.group(1), flags=re.M))
    if set(values) != {"rsh_rhigh", "rsh_rppd", "rsh_rsil"}:
        raise SystemExit(f"point: res_{corner} of cornerRES.lib sets {sorted(values)}")
    return values


def header(process, passives, hbt, temp, vdd, vcode, rppd=None, rhigh=None, seed=1, one_param_line=False):
    """A corner header; rppd and rhigh name a resistor corner for that film alone.

    Corner.header_at rewrites vdd and vcode line by line, so the benches keep them on lines of
    their own. The design decks draw no random values and leave the seed out.
    """
    models = KIT / "models"
    lines = [f".lib {models}/cornerMOSlv.lib mos_{process}"]
    if rppd or rhigh:
        sheet = sheet_resistances(passives)
        sheet["rsh_rppd"] = sheet_resistances(rppd or passives)["rsh_rppd"]
        sheet["rsh_rhigh"] = sheet_resistances(rhigh or passives)["rsh_rhigh"]
        lines += [" ".join([".param"] + [f"{name}={value}" for name, value in sorted(sheet.items())]),
                  ".param res_area=1.0 res_rpara=1.0", f".include {models}/resistors_mod.lib"]
    else:
        lines.append(f".lib {models}/cornerRES.lib res_{passives}")
    lines += [f".lib {models}/cornerCAP.lib cap_{passives}", f".lib {models}/cornerHBT.lib hbt_{hbt}"]
    lines.append(".option method=gear reltol=1e-4" if seed is None else f".option seed={seed} method=gear reltol=1e-4")
    lines.append(f".temp {temp:g}")
    if one_param_line:
        lines.append(f".param vdd={vdd:g} vcode={vcode:g}")
    else:
        lines += [f".param vdd={vdd:g}", f".param vcode={vcode:g}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = sorted((KIT / "osdi").glob("*.osdi"))
    if not osdi:
        raise SystemExit(f"point: no compiled models in {KIT / 'osdi'}")
    return "set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi)


def prepare(folder, text, cells=None):
    """A run folder with the header and the cells, the schematics unless cells names a netlist (an extracted one)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(text)
    netlist = cells.read_text() if cells else "".join((ROOT / f"circuits/{cell}.spice").read_text() for cell in CELLS)
    (folder / "cells.spice").write_text(netlist)
    (folder / ".spiceinit").write_text(spiceinit())


def run_corner(run, folder):
    """A Corner on the header and netlist of a signoff command run folder, working in folder with signoff's .spiceinit."""
    run, folder = Path(run).resolve(), Path(folder).resolve()
    spiceinit = run.parents[2] / "spice/.spiceinit"
    if not spiceinit.is_file():
        raise SystemExit(f"point: {spiceinit} is missing; give a run folder of signoff sim")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    environ = {"SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice"),
               "SIGNOFF_DIR": str(folder)}
    lines = (run / "header.spice").read_text().splitlines()
    for name, start in (("SIGNOFF_TEMP", ".temp "), ("SIGNOFF_VDD", ".param vdd="), ("SIGNOFF_VCODE", ".param vcode=")):
        values = [line[len(start):].strip() for line in lines if line.startswith(start)]
        if len(values) != 1:
            raise SystemExit(f"point: {run / 'header.spice'} has {len(values)} lines starting {start!r}")
        environ[name] = values[0]
    return Corner(environ)


def corner_on_tree(run, folder, tree):
    """run_corner, with the route tree file tree in the harness in place of the benches' own."""
    tree = Path(tree).resolve()
    if not tree.is_file():
        raise SystemExit(f"point: no route tree {tree}; run make layout")
    corner = run_corner(run, folder)
    corner.harness = tuple(str(tree) if path == ROUTES else path for path in HARNESS)
    return corner


def deck_text(folder, bench):
    """The bench deck with the header and cells in place of its own includes of the top level."""
    text = (ROOT / f"benches/{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.include (\S+)", lambda match: f".include {ROOT / match.group(1)}", body, flags=re.M)
    return f"{title}\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n{body}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 design/point.py")
    parser.add_argument("folder", type=Path)
    parser.add_argument("bench")
    parser.add_argument("--process", choices=("tt", "ss", "ff"), required=True)
    parser.add_argument("--passives", choices=("typ", "wcs", "bcs"), required=True)
    parser.add_argument("--hbt", choices=("typ", "wcs", "bcs"))
    parser.add_argument("--rppd", choices=("typ", "wcs", "bcs"))
    parser.add_argument("--rhigh", choices=("typ", "wcs", "bcs"))
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vcode", type=float, required=True)
    parser.add_argument("--cells", type=Path, help="the cells' netlist of a signoff run folder, for the extracted core")
    arguments = parser.parse_args(argv)

    folder = arguments.folder.resolve()
    hbt = arguments.hbt or {process: hbt for process, _, hbt in CORNERS.values()}[arguments.process]
    prepare(folder, header(arguments.process, arguments.passives, hbt, arguments.temp, arguments.vdd,
                           arguments.vcode, arguments.rppd, arguments.rhigh), arguments.cells)
    environ = dict(os.environ, SPICE_USERINIT_DIR=str(folder), SIGNOFF_DIR=str(folder),
                   SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                   SIGNOFF_TEMP=f"{arguments.temp:g}", SIGNOFF_VDD=f"{arguments.vdd:g}",
                   SIGNOFF_VCODE=f"{arguments.vcode:g}", SIGNOFF_CORNER=folder.name, SIGNOFF_SEED="1")
    log = folder / f"{arguments.bench}.log"
    try:
        if arguments.bench in DECKS:
            os.environ["SPICE_USERINIT_DIR"] = str(folder)
            run_ngspice(deck_text(folder, arguments.bench), folder, arguments.bench)
            command = [sys.executable, "-m", "nincol.bench", arguments.bench]
        else:
            command = [sys.executable, "-m", f"nincol.{arguments.bench}"]
    except SimulationError as failure:
        print(f"point: {failure}", file=sys.stderr)
        return 1
    result = subprocess.run(command, cwd=ROOT, env=environ, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        print(f"point: {' '.join(command)} exited with status {result.returncode}, see {log}", file=sys.stderr)
        return 1
    figures = [line for line in log.read_text().splitlines() if " = " in line]
    if not figures:
        print(f"point: {log} holds no figures", file=sys.stderr)
        return 1
    print("\n".join(f"{folder.name}: {line}" for line in figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
