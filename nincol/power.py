"""Supply power of the macro at band 4 and current code 7, at vtune 0, 0.6 and 1.2 V."""

from . import measure
from .sim import Corner, run_bench
from .tester import reading

VTUNES = (0.0, 0.6, 1.2)  # both ends of the tuning range and its middle
# Each reading starts from the operating point, kicked near the final amplitude. The supply power
# settles within 0.1 mW 0.8 ns after the kick: read in 0.2 ns steps to 2.4 ns at typical, vtune 0,
# it stays between 78.56 and 78.74 mW from 0.8 ns on, after 80.20 mW at 0.2 to 0.4 ns.
STOP = 1.6e-9
SETTLED = 0.8e-9
VECTORS = ["v(xbench.supply)", "i(v.xbench.vsupply)"]


def power():
    corner = Corner()
    powers = []
    for vtune in VTUNES:
        wave = reading(corner, f"power_vtune{vtune:g}", "supply power", 4, 7, vtune, VECTORS, STOP)
        powers.append(measure.mean_power(wave["time"], wave["v(xbench.supply)"], wave["i(v.xbench.vsupply)"],
                                         SETTLED, None) * 1e3)
        print(f"vtune {vtune:.1f} V: {powers[-1]:.3f} mW")
    print(f"power_mw = {max(powers):.3f}")


if __name__ == "__main__":
    run_bench("power", power)
