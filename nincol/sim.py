"""ngspice runs and the decks of the command benches: the corner's header, the cells under test and the harness."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
# A bracket run points NINCOL_ROUTES at a route tree with its inductances scaled.
ROUTES = os.environ.get("NINCOL_ROUTES", "circuits/nincol_routes.spice")
HARNESS = ("circuits/coil.spice", ROUTES, "circuits/nincol.spice", "benches/mixer_lo.spice",
           "benches/harness.spice", "benches/seeds.spice")
LOG_FAILURES = ("timestep too small", "simulation(s) aborted", "error:", "fatal")
# The mutual couplings of the route tree fill the matrix, and Sparse 1.3 takes about four times
# as long a step with them as KLU does. KLU breaks .noise, so only transients use it. Under KLU
# the operating point failed in gmin and source stepping at some corners, with NaN in the solution
# where nodes float nearly (enable low). 1 Gohm from every node to ground (1 nS, 1e-3 of the
# 1 Mohm varactor bias filters) and a pivot threshold of 1e-2 instead of 1e-3 hold it at most
# readings. A deck that still fails is run again under the KLU settings below, and at last under
# Sparse 1.3, which costs time but no accuracy.
TRANSIENT_SOLVER = ".option klu rshunt=1e9 pivrel=1e-2"
# KLU's operating point still fails at a few readings, and which setting finds it follows the
# pivot order with no pattern (design notes). Each of these costs seconds where it fails, and
# none moves a node that Sparse 1.3 finds by more than 0.1 mV. With the folded route tree's dense
# block of couplings, the core bench's kicked run at fast stopped under 1e-2 with the time step too
# small and ran under 1e-1, which read the same at typical in the same time (design notes).
KLU_RETRIES = (".option klu rshunt=1e9 pivrel=1e-2 gmin=1e-15", ".option klu rshunt=1e9 pivrel=3e-2",
               ".option klu rshunt=1e9 pivrel=1e-1")
DUT = "xdut vcc 0 iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon det detref bp bn nincol"


# NGSPICE

class SimulationError(RuntimeError):
    pass


def run_ngspice(deck_text, workdir, name, ngspice="ngspice", env=None, timeout=None):
    """Run one deck with ngspice -b in workdir and return the log; any failure raises SimulationError."""
    workdir = Path(workdir)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=workdir, env=env, timeout=timeout,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SimulationError(f"{ngspice}: not found") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {timeout} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with status {result.returncode}, see {log}")
    for line in result.stdout.splitlines():
        if any(marker in line.lower() for marker in LOG_FAILURES):
            raise SimulationError(f"{deck}: {line.strip()}")
    return result.stdout


# CORNER

class Corner:
    """The point that signoff runs the command at, read from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vcode = float(environ["SIGNOFF_VCODE"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run this bench through signoff") from None
        self.name = environ.get("SIGNOFF_CORNER", "")
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.text = self.header.read_text()
        self.harness = HARNESS

    def header_at(self, temp=None, vdd=None, vcode=None, reltol=None):
        """The header, with temperature, supply, code level and reltol replaced where given."""
        text = self.text
        # A value of 0 is a value (0 C): only None leaves a line as it is.
        for pattern, value, line in ((r"^\.temp .*$", temp, ".temp {:g}"),
                                     (r"^\.param vdd=.*$", vdd, ".param vdd={:g}"),
                                     (r"^\.param vcode=.*$", vcode, ".param vcode={:g}"),
                                     (r"^(\.option .*)\breltol=\S+", reltol, r"\g<1>reltol={:g}")):
            if value is not None:
                text, count = re.subn(pattern, line.format(value), text, flags=re.M)
                if count != 1:
                    raise SimulationError(f"{self.header}: no single line matches {pattern}")
        return text

    def deck(self, title, body, header=None):
        includes = "\n".join(f".include {ROOT / path}" for path in self.harness)
        solver = f"{TRANSIENT_SOLVER}\n" if ".tran" in body else ""
        return (f"{title}\n{self.text if header is None else header}\n{solver}.include {self.netlist}\n"
                f"{includes}\n{DUT}\n{body}\n.end\n")

    def run(self, name, deck, vectors):
        """Run a deck that writes {name}.dat with wrdata, and return its waveforms."""
        output = self.folder / f"{name}.dat"
        self.simulate(name, deck, output)
        return read_wrdata(output, vectors)

    def simulate(self, name, deck, output):
        """Run a deck in the run folder, a transient again under the retries if it fails; output is
        removed before each attempt."""
        output = Path(output)
        output.unlink(missing_ok=True)
        marker = f"\n{TRANSIENT_SOLVER}\n"
        if marker not in deck:
            run_ngspice(deck, self.folder, name)
            return
        attempts = [(name, TRANSIENT_SOLVER)]
        attempts += [(f"{name}_klu{index}", options) for index, options in enumerate(KLU_RETRIES, 1)]
        attempts += [(f"{name}_sparse", "")]
        for attempt, (log, options) in enumerate(attempts):
            try:
                run_ngspice(deck.replace(marker, f"\n{options}\n" if options else "\n"), self.folder, log)
                return
            except SimulationError as failure:
                if attempt + 1 == len(attempts):
                    raise
                following = attempts[attempt + 1][1] or "Sparse 1.3"
                print(f"{name}: {failure}; run again with {following}", file=sys.stderr)
                output.unlink(missing_ok=True)


def control(analysis, vectors, name, before=""):
    """A control block that saves only the vectors that a measure needs."""
    listed = " ".join(vectors)
    return (f"{analysis}\n.control\n{before}save {listed}\nrun\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {name}.dat {listed}\n.endc")


def run_bench(name, bench):
    """Run a command bench; a failed simulation or an unreadable result exits with status 1."""
    try:
        bench()
    except (SimulationError, ValueError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        raise SystemExit(1) from None
