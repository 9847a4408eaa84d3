"""Decks of the command benches: the corner's header, the cells under test and the harness."""

import os
import re
from pathlib import Path

from .phase_noise import SimulationError, run_ngspice
from .waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ("circuits/coil.spice", "circuits/nincol.spice", "benches/mixer_lo.spice",
           "benches/harness.spice", "benches/seeds.spice")
DUT = "xdut vcc 0 iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon det detref bp bn nincol"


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

    def header_at(self, temp=None, vdd=None, vcode=None):
        """The header, with temperature, supply and code level replaced where given."""
        text = self.text
        for pattern, value in ((r"^\.temp .*$", temp and f".temp {temp:g}"),
                               (r"^\.param vdd=.*$", vdd and f".param vdd={vdd:g}"),
                               (r"^\.param vcode=.*$", vcode and f".param vcode={vcode:g}")):
            if value:
                text, count = re.subn(pattern, value, text, flags=re.M)
                if count != 1:
                    raise SimulationError(f"{self.header}: no single line matches {pattern}")
        return text

    def deck(self, title, body, header=None):
        includes = "\n".join(f".include {ROOT / path}" for path in HARNESS)
        return (f"{title}\n{self.text if header is None else header}\n.include {self.netlist}\n"
                f"{includes}\n{DUT}\n{body}\n.end\n")

    def run(self, name, deck, vectors):
        """Run a deck that writes {name}.dat with wrdata, and return its waveforms."""
        output = self.folder / f"{name}.dat"
        output.unlink(missing_ok=True)
        run_ngspice(deck, self.folder, name)
        return read_wrdata(output, vectors)


def control(analysis, vectors, name, before=""):
    """A control block that saves only the vectors that a measure needs."""
    listed = " ".join(vectors)
    return (f"{analysis}\n.control\n{before}save {listed}\nrun\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {name}.dat {listed}\n.endc")
