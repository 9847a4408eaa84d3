import numpy as np

from . import measure
from .phase_noise import add_dbc, fm_noise_dbc, run_injections, worst_dbc
from .sim import Corner, control, run_bench
from .tester import STEP, bench_line, frequency_reading, production_trim

OFFSET = 1e6
INJECTED = 1e-15        # against about 80 fC of tank charge
SETTLE, READ_FROM = 0.5e-9, 1.2e-9  # from the kick to the first injection, and to the phase reading
PN_BAND, PN_VTUNE = 4, 0.6
KVCO_VTUNE = (0.0, 0.3, 0.55, 0.65, 0.9, 1.2)

# The voltage that sets the varactors is the mean of their four gates against vtune on their
# sources and drains. The mean weighs the two segments alike, which is exact where they share
# the tuning equally.
VARACTOR_GATES = ("glp", "gln", "ghp", "ghn")
CONTROL = ("bcontrol control 0 v = (" + "+".join(f"v(xdut.xcore.{gate})" for gate in VARACTOR_GATES)
           + f")/{len(VARACTOR_GATES)}-v(vtune)")


def tuning_curve(corner, cur):
    """Frequency in Hz at each KVCO_VTUNE level, each from its own operating point."""
    return np.array([frequency_reading(corner, f"tuning_vtune{level:g}", "tuning curve", PN_BAND, cur, level) * 1e9
                     for level in KVCO_VTUNE])


def noise_density(corner, cur, vtune, label, output, source, frequency):
    """Single-sided density at frequency: input-referred in A2/Hz, or at output in V2/Hz with source None."""
    name = f"noise_tank_{label}" if source == "iinj" else f"noise_tuning_{label}"
    body = "\n".join([bench_line(PN_BAND, cur), f"vvt vt 0 {vtune:g}", "iinj bn bp dc 0 ac 1", CONTROL,
                      f".noise {output} {source or 'iinj'} lin 2 {frequency:.6g} {frequency * 1.001:.6g}",
                      ".control", "run", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata {name}.dat inoise_spectrum onoise_spectrum", ".endc"])
    wave = corner.run(name, corner.deck(f"{name}, .noise at the operating point, vtune {vtune:g} V", body),
                      ["inoise_spectrum", "onoise_spectrum"])
    return float(wave["inoise_spectrum" if source else "onoise_spectrum"][0] ** 2)


def injection_template(corner, cur, vtune):
    body = "\n".join([bench_line(PN_BAND, cur), f"vvt vt 0 {vtune:g}",
                      ".param tinj={inject_time} qinj={charge} width=0.2p",
                      "binj bn bp i = qinj/(width*2.5066283)*exp(-0.5*((time-tinj)/width)*((time-tinj)/width))",
                      f".tran {STEP} 1.6n 0 {STEP}", ".control", "save v(bp) v(bn)", "run",
                      "set wr_singlescale", "set wr_vecnames", "wrdata {wrdata} v(bp) v(bn)", ".endc"])
    return corner.deck(f"impulse sensitivity at band 4, vtune {vtune:g} V", body)


def estimate(corner, cur, vtune, kvco, label):
    """Phase noise at OFFSET from the devices (impulse sensitivity) and the tuning path (Kvco) at one vtune."""
    isf = run_injections(injection_template(corner, cur, vtune), ("v(bp)", "v(bn)"), INJECTED, SETTLE, READ_FROM,
                         corner.folder / f"isf_{label}", phases=10)
    tank_noise = noise_density(corner, cur, vtune, label, "v(bp,bn)", "iinj", isf.f0)
    device = isf.phase_noise_dbc(tank_noise, OFFSET)
    control_noise = noise_density(corner, cur, vtune, label, "v(control)", None, OFFSET)
    tuning = fm_noise_dbc(abs(kvco), control_noise, OFFSET)
    total = add_dbc(device, tuning)

    print(f"{label}, vtune {vtune:g} V: " + isf.summary(tank_noise, OFFSET))
    print(f"{label}, vtune {vtune:g} V: tank noise, input-referred at f0, {tank_noise:.4g} A2/Hz")
    print(f"pn_devices_{label}_dbc = {device:.3f}")
    print(f"pn_tuning_{label}_dbc = {tuning:.3f}")
    print(f"tuning_share_{label}_db = {tuning - total:.3f}")
    print(f"pn1m_{label}_dbc = {total:.3f}")
    return total


def pn():
    corner = Corner()
    cur = production_trim(corner).current

    # TUNING CURVE
    curve = tuning_curve(corner, cur)
    slopes = np.diff(curve) / np.diff(KVCO_VTUNE)
    kvco_mid = slopes[KVCO_VTUNE.index(0.55)]
    kvco_peak, vtune_peak = measure.peak_kvco(KVCO_VTUNE, curve)
    print(f"current_code = {cur}")
    print(f"kvco_ghz_per_v = {kvco_mid / 1e9:.4f}")
    print(f"peak_kvco_ghz_per_v = {abs(kvco_peak) / 1e9:.4f}")
    print(f"peak_kvco_vtune_v = {vtune_peak:.4f}")

    # ESTIMATES
    # The segment around 0.6 V is the mid estimate already, so a peak there is not run twice.
    estimates = {"mid": estimate(corner, cur, PN_VTUNE, kvco_mid, "mid")}
    if abs(vtune_peak - PN_VTUNE) > 1e-9:
        estimates["peak_kvco"] = estimate(corner, cur, vtune_peak, kvco_peak, "peak_kvco")
    else:
        estimates["peak_kvco"] = estimates["mid"]
        print(f"pn1m_peak_kvco_dbc = {estimates['mid']:.3f}")
    worst, level = worst_dbc(estimates)
    print(f"worst estimate: {worst}")
    print(f"pn1m_dbc = {level:.3f}")


if __name__ == "__main__":
    run_bench("pn", pn)
