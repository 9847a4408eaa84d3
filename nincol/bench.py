"""Figures of the oscillator decks, from the waveforms they leave in the run folder."""

import os
import sys

from . import measure
from .waveform import read_wrdata

SETTLED = 2.5e-9  # start of the steady-state window
CORE_SETTLED = {"": 1.0e-9, "_band7": 2.4e-9}  # from a small kick, band 7 and vtune 0 grow the slowest
CORE_RUNS = (("core.dat", ""), ("core_band7.dat", "_band7"))  # the core deck's two runs and their figures' suffix


def load(name):
    return read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name))


def osc():
    wave = load("osc.dat")
    t, bp, bn = wave["time"], wave["v(bp)"], wave["v(bn)"]
    tank = bp - bn
    lo = wave["v(lop)"] - wave["v(lon)"]
    print(f"f_ghz = {measure.frequency(t, tank, t_from=SETTLED) / 1e9:.4f}")
    print(f"tank_vpk = {measure.amplitude(t, tank, t_from=SETTLED):.4f}")
    print(f"cm_ratio = {measure.cm_ratio(t, bp, bn, t_from=SETTLED):.4f}")
    print(f"lo_vpk = {measure.amplitude(t, lo, t_from=SETTLED):.4f}")
    power = measure.mean_power(t, wave["v(xbench.supply)"], wave["i(v.xbench.vsupply)"], SETTLED, None)
    print(f"power_mw = {power * 1e3:.3f}")


def startup():
    wave = load("startup.dat")
    t, tank = wave["time"], wave["v(bp)"] - wave["v(bn)"]
    edge = 20e-12
    print(f"t90_ns = {measure.t90(t, tank, edge, 10e-9) * 1e9:.4f}")
    print(f"final_vpk = {measure.amplitude(t, tank, t_from=10e-9):.4f}")


def core():
    for name, state in CORE_RUNS:
        wave = load(name)
        t, tank = wave["time"], wave["v(bp)"] - wave["v(bn)"]
        print(f"f{state}_ghz = {measure.frequency(t, tank, t_from=CORE_SETTLED[state]) / 1e9:.4f}")
        print(f"tank{state}_vpk = {measure.amplitude(t, tank, t_from=CORE_SETTLED[state]):.4f}")


if __name__ == "__main__":
    {"osc": osc, "startup": startup, "core": core}[sys.argv[1]]()
