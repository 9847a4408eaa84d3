import math
import os
import resource

import numpy as np

from . import measure
from .phase_noise import add_dbc, fm_noise_dbc, line_sensitivity, read_line_noise, run_injections, worst_dbc
from .sim import Corner, control, run_bench, run_ngspice
from .tester import FREQUENCY_WINDOW, LEVEL_WINDOW, STEP, bench_line, frequency_reading, production_trim, reading
from .waveform import window

OFFSET = 1e6
INJECTED = 1e-15        # against about 80 fC of tank charge
SETTLE, READ_FROM = 0.5e-9, 1.2e-9  # from the kick to the first injection, and to the phase reading
PN_BAND, PN_VTUNE = 4, 0.6
PN_RELTOL = 1e-4
# make pn-tolerance runs every deck after the trim at one tighter reltol for the design record
TOLERANCE_RUN = os.environ.get("NINCOL_PN_RELTOL")
KVCO_VTUNE = (0.0, 0.3, 0.55, 0.65, 0.9, 1.2)

# BIAS LINES
# Every line that moves the frequency adds its own noise as FM. The terms are quasi-static: at
# the offset the frequency follows a line as it does at DC, because the offset lies far below the
# bandwidth of the envelope. The lines are added as uncorrelated, although the input mirror of
# the bias block feeds them all. The varactor gates sit on vvarlow and vvarhigh, so the tuning
# path's .noise holds those two lines as well, and they are counted twice.
# The pair follows the centre tap of its base coils at its emitters, so the tail is read against
# that tap. What remains is the noise of the tail current, while vb and the common-mode resistor
# move the pair's bases and are left to vb.
LINES = {"tail": "xtank.cm", "vb": None, "vbank": None, "vcas": None, "vvarlow": None, "vvarhigh": None}
# A reading resolves about 2 MHz, so a sensitivity under about 200 MHz/V is not resolved.
LINE_SHIFT = 0.01       # V, either way at the operating point
LINE_LOW = 1.0          # Hz, where the .noise transfer gives the line's DC impedance

# The voltage that sets the varactors is the mean of their four gates against their own
# source-drain straps. The mean weighs the two segments alike, which is exact where they share
# the tuning equally. The straps sit behind the feed resistor, so its noise is in the tuning path.
VARACTORS = (("glp", "vlp"), ("gln", "vln"), ("ghp", "vhp"), ("ghn", "vhn"))
CONTROL = ("bcontrol control 0 v = (" + "+".join(f"v(xdut.{gate})-v(xdut.{strap})" for gate, strap in VARACTORS)
           + f")/{len(VARACTORS)}")


# POWER
# The macro's power is what the supply source delivers, as in the osc bench. The core's is the
# source's voltage times the tail current, the pair's whole current, read in the two chokes.
POWER_VECTORS = ["v(bp)", "v(bn)", "v(xbench.supply)", "i(v.xbench.vsupply)", "i(l.xdut.xtank.xleep.l1)",
                 "i(l.xdut.xtank.xleen.l1)"]


def supply_power(corner, cur):
    """Frequency in Hz, and the power of the macro and of the core in W, at band 4 and vtune 0.6 V."""
    wave = reading(corner, "power", "supply power", PN_BAND, cur, PN_VTUNE, POWER_VECTORS, LEVEL_WINDOW[1])
    t, supply = wave["time"], wave["v(xbench.supply)"]
    tail = wave["i(l.xdut.xtank.xleep.l1)"] + wave["i(l.xdut.xtank.xleen.l1)"]
    f0 = measure.frequency(*window(t, wave["v(bp)"] - wave["v(bn)"], t_from=FREQUENCY_WINDOW[0],
                                   t_to=LEVEL_WINDOW[1]))
    macro = measure.mean_power(t, supply, wave["i(v.xbench.vsupply)"], *LEVEL_WINDOW)
    core = measure.mean_power(t, supply, -tail, *LEVEL_WINDOW)
    return f0, macro, core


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


def injection_template(corner, cur, vtune, header):
    body = "\n".join([bench_line(PN_BAND, cur), f"vvt vt 0 {vtune:g}",
                      ".param tinj={inject_time} qinj={charge} width=0.2p",
                      "binj bn bp i = qinj/(width*2.5066283)*exp(-0.5*((time-tinj)/width)*((time-tinj)/width))",
                      f".tran {STEP} 1.6n 0 {STEP}", ".control", "save v(bp) v(bn)", "run",
                      "set wr_singlescale", "set wr_vecnames", "wrdata {wrdata} v(bp) v(bn)", ".endc"])
    return corner.deck(f"impulse sensitivity at band 4, vtune {vtune:g} V", body, header)


def cpu_seconds():
    """CPU time of the ngspice runs so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def line_output(line):
    reference = LINES[line]
    return f"v(xdut.{line},xdut.{reference})" if reference else f"v(xdut.{line})"


def line_noise(corner, cur, vtune, label):
    """{line: (DC impedance in ohm, density at OFFSET in V2/Hz)} from one deck of .noise runs."""
    name = f"noise_lines_{label}"
    steps = []
    for index, line in enumerate(LINES):
        output = corner.folder / f"{name}_{line}.dat"
        output.unlink(missing_ok=True)
        steps += [f"noise {line_output(line)} iline{line} lin 2 {LINE_LOW:g} {OFFSET:.6g}",
                  f"setplot noise{2 * index + 1}", f"wrdata {output.name} inoise_spectrum onoise_spectrum"]
    body = "\n".join([bench_line(PN_BAND, cur), f"vvt vt 0 {vtune:g}",
                      *(f"iline{line} 0 xdut.{line} dc 0 ac 1" for line in LINES),
                      ".control", "set wr_singlescale", "set wr_vecnames", *steps, ".endc"])
    run_ngspice(corner.deck(f"{name}, .noise of the bias lines at the operating point, vtune {vtune:g} V", body),
                corner.folder, name)
    return {line: read_line_noise(corner.folder / f"{name}_{line}.dat", OFFSET, LINE_LOW) for line in LINES}


def line_reading(corner, cur, vtune, line, current, name):
    """Frequency in Hz and the line's mean voltage in FREQUENCY_WINDOW, with a DC test current into the line."""
    nodes = [f"v(xdut.{node})" for node in (line, LINES[line]) if node]
    vectors = ["v(bp)", "v(bn)", *nodes]
    body = "\n".join([bench_line(PN_BAND, cur), f"vvt vt 0 {vtune:g}", f"iline 0 xdut.{line} dc {current:.6g}",
                      control(f".tran {STEP} {FREQUENCY_WINDOW[1]:.4g} 0 {STEP}", vectors, name)])
    wave = corner.run(name, corner.deck(f"{line} line at {current:.4g} A, band {PN_BAND}, current code {cur}, "
                                        f"vtune {vtune:g} V", body), vectors)
    level = wave[nodes[0]] - (wave[nodes[1]] if len(nodes) == 2 else 0.0)
    t, differential, level = window(wave["time"], wave["v(bp)"] - wave["v(bn)"], level,
                                    t_from=FREQUENCY_WINDOW[0], t_to=FREQUENCY_WINDOW[1])
    return measure.frequency(t, differential), float(np.trapezoid(level, t) / (t[-1] - t[0]))


def bias_lines(corner, cur, vtune, label):
    """{line: FM noise in dBc/Hz at OFFSET} at one vtune.

    The test current moves each line by LINE_SHIFT at the operating point, and the sensitivity is
    taken per volt there, where .noise reads the line. In oscillation the tail node's impedance
    falls to about a third, so a sensitivity per volt read there would overstate the tail.
    """
    start = cpu_seconds()
    noise = line_noise(corner, cur, vtune, label)
    levels = {}
    for line, (impedance, density) in noise.items():
        current = LINE_SHIFT / impedance
        (f_up, v_up), (f_down, v_down) = (line_reading(corner, cur, vtune, line, sign * current,
                                                       f"line_{line}_{label}_{tag}")
                                          for sign, tag in ((1, "up"), (-1, "down")))
        sensitivity = line_sensitivity(f_up, f_down, LINE_SHIFT)
        levels[line] = fm_noise_dbc(sensitivity, density, OFFSET)
        print(f"{label}, vtune {vtune:g} V: {line} line {sensitivity / 1e6:.2f} MHz/V, "
              f"{math.sqrt(density) * 1e9:.3f} nV/sqrt(Hz), {impedance:.4g} ohm at the operating point, "
              f"{(v_up - v_down) / (2 * current):.4g} ohm in oscillation")
    print(f"{label}, vtune {vtune:g} V: bias lines, {2 * len(LINES)} readings and one .noise deck, "
          f"{cpu_seconds() - start:.1f} s of CPU")
    return levels


def estimate(corner, cur, vtune, kvco, label, isf_header):
    """Phase noise at OFFSET from the devices, the tuning path and the bias lines at one vtune.

    Returns the total in dBc/Hz and {line_label: share of the total in dB}.
    """
    start = cpu_seconds()
    isf = run_injections(injection_template(corner, cur, vtune, isf_header), ("v(bp)", "v(bn)"), INJECTED, SETTLE, READ_FROM,
                         corner.folder / f"isf_{label}", phases=10)
    tank_noise = noise_density(corner, cur, vtune, label, "v(bp,bn)", "iinj", isf.f0)
    device = isf.phase_noise_dbc(tank_noise, OFFSET)
    control_noise = noise_density(corner, cur, vtune, label, "v(control)", None, OFFSET)
    tuning = fm_noise_dbc(abs(kvco), control_noise, OFFSET)
    print(f"{label}, vtune {vtune:g} V: injections and tuning path, {cpu_seconds() - start:.1f} s of CPU")
    lines = bias_lines(corner, cur, vtune, label)
    total = add_dbc(device, tuning, *lines.values())

    print(f"{label}, vtune {vtune:g} V: " + isf.summary(tank_noise, OFFSET))
    print(f"{label}, vtune {vtune:g} V: tank noise, input-referred at f0, {tank_noise:.4g} A2/Hz")
    print(f"pn_devices_{label}_dbc = {device:.3f}")
    print(f"pn_tuning_{label}_dbc = {tuning:.3f}")
    print(f"tuning_share_{label}_db = {tuning - total:.3f}")
    for line, level in lines.items():
        print(f"pn_line_{line}_{label}_dbc = {level:.3f}")
        print(f"line_share_{line}_{label}_db = {level - total:.3f}")
    print(f"pn1m_{label}_dbc = {total:.3f}")
    return total, {f"{line}_{label}": level - total for line, level in lines.items()}


def pn():
    corner = Corner()
    cur = production_trim(corner).current
    print(f"trim: {cpu_seconds():.1f} s of CPU")

    # The line readings and the tuning curve take small frequency differences between runs, and
    # at the corner's reltol of 3e-4 the tail line's sensitivity came out half of what it reads at
    # 1e-4 and 3e-5 (design notes). They run at PN_RELTOL. The injections read within 0.13 dB of
    # 3e-5 at the corner's reltol, so they keep it.
    if TOLERANCE_RUN is None:
        isf_header, corner.text = corner.text, corner.header_at(reltol=PN_RELTOL)
    else:
        isf_header = corner.text = corner.header_at(reltol=float(TOLERANCE_RUN))

    # TUNING CURVE
    start = cpu_seconds()
    curve = tuning_curve(corner, cur)
    slopes = np.diff(curve) / np.diff(KVCO_VTUNE)
    kvco_mid = slopes[KVCO_VTUNE.index(0.55)]
    kvco_peak, vtune_peak = measure.peak_kvco(KVCO_VTUNE, curve)
    print(f"current_code = {cur}")
    print(f"kvco_ghz_per_v = {kvco_mid / 1e9:.4f}")
    print(f"peak_kvco_ghz_per_v = {abs(kvco_peak) / 1e9:.4f}")
    print(f"peak_kvco_vtune_v = {vtune_peak:.4f}")
    print(f"tuning curve: {cpu_seconds() - start:.1f} s of CPU")

    # ESTIMATES
    # The segment around 0.6 V is the mid estimate already, so a peak there is not run twice.
    estimates, shares = {}, {}
    estimates["mid"], shares["mid"] = estimate(corner, cur, PN_VTUNE, kvco_mid, "mid", isf_header)
    if abs(vtune_peak - PN_VTUNE) > 1e-9:
        estimates["peak_kvco"], shares["peak_kvco"] = estimate(corner, cur, vtune_peak, kvco_peak, "peak_kvco",
                                                               isf_header)
    else:
        estimates["peak_kvco"] = estimates["mid"]
        print(f"pn1m_peak_kvco_dbc = {estimates['mid']:.3f}")
    worst, level = worst_dbc(estimates)
    largest, share = worst_dbc({key: value for part in shares.values() for key, value in part.items()})
    print(f"largest line share: {largest}")
    print(f"line_share_max_db = {share:.3f}")
    print(f"worst estimate: {worst}")
    print(f"pn1m_dbc = {level:.3f}")

    # FIGURE OF MERIT
    # At the frequency of vtune 0.6 V, whichever vtune gives the worse estimate
    f0, macro, core = supply_power(corner, cur)
    print(f"power_macro_mw = {macro * 1e3:.3f}")
    print(f"power_core_mw = {core * 1e3:.3f}")
    print(f"fom_core_db = {measure.figure_of_merit(level, f0, core, OFFSET):.2f}")
    print(f"fom_macro_db = {measure.figure_of_merit(level, f0, macro, OFFSET):.2f}")
    print(f"whole bench: {cpu_seconds():.1f} s of CPU")


if __name__ == "__main__":
    run_bench("pn", pn)
