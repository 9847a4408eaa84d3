import math
import os
import resource
from functools import partial

import numpy as np

from . import measure
from .phase_noise import add_dbc, fm_noise_dbc, line_sensitivity, read_line_noise, run_injections, worst_dbc
from .sim import DUT, Corner, control, run_bench, run_ngspice
from .tester import FREQUENCY_WINDOW, LEVEL_WINDOW, STEP, bench_line, frequency_reading, production_trim, reading
from .waveform import window

OFFSET = 1e6
INJECTED = 1e-15        # against about 80 fC of tank charge

# INJECTIONS
# One deck holds an unperturbed copy of the bench and one copy for each injection, so that all
# copies take the same time steps. Read apart, each run's own steps moved its phase by up to a
# fifth of the 1 fC shift (design notes). The phase settles within 0.1 ns of an injection and
# then drifts by a few percent over a nanosecond as the bias follows the amplitude, so it is
# read 0.3 ns after the first injection.
SETTLE, READ_FROM, INJECTION_STOP = 0.5e-9, 0.8e-9, 1.0e-9  # first injection, phase reading, end
PHASES = 5              # over half a period; the pair's symmetry gives s(theta + pi) = -s(theta)
PN_BAND, PN_VTUNE = 4, 0.6
PN_RELTOL = 1e-4
# make pn-tolerance runs every deck after the trim at one tighter reltol for the design record
TOLERANCE_RUN = os.environ.get("NINCOL_PN_RELTOL")
KVCO_VTUNE = (0.0, 0.3, 0.55, 0.65, 0.9, 1.2)

# BIAS LINES
# Every line that moves the frequency adds its own noise as FM. The terms are quasi-static: at
# the offset the frequency follows a line as it does at DC, because the offset lies far below the
# bandwidth of the envelope. The lines are added as uncorrelated, although the input mirror of
# the bias block feeds them all. The varactor gates sit on vvarlow and vvarhigh, so their noise is
# part of the tuning path's .noise and they are not read here.
# The pair follows the centre tap of its base coils at its emitters, so the tail is read against
# that tap. What remains is the noise of the tail current, while vb and the common-mode resistor
# move the pair's bases and are left to vb.
LINES = {"tail": "xtank.cm", "vb": None, "vbank": None, "vcas": None}
# Each line is read moved by LINE_SHIFT against one reading with no line moved.
# A reading resolves about 2 MHz, so a sensitivity under about 100 MHz/V is not resolved.
LINE_SHIFT = 0.02       # V at the operating point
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


def copy_nodes(line, copy):
    """An instance line of the bench with its name and outside nodes given the copy's suffix."""
    words = line.split()
    outside = (set(DUT.split()[1:-1]) | {"vt"}) - {"0"}
    return " ".join([words[0] + copy] + [word + copy if word in outside else word for word in words[1:]])


def injection_signal(copy):
    suffix = f"_{copy}" if copy else ""
    return (f"v(bp{suffix})", f"v(bn{suffix})")


def injection_deck(corner, cur, vtune, header, times, charge, output, stop=INJECTION_STOP):
    """Copy 0 of the bench left alone, and copy k injected with charge at times[k - 1]."""
    reference = [bench_line(PN_BAND, cur), f"vvt vt 0 {vtune:g}"]
    lines = list(reference)
    for copy, time in enumerate(times, 1):
        suffix = f"_{copy}"
        lines += [copy_nodes(line, suffix) for line in [DUT, *reference]]
        pulse = f"exp(-0.5*((time-{time:.9e})/width)*((time-{time:.9e})/width))"
        lines.append(f"binj{suffix} bn{suffix} bp{suffix} i = {charge:.9e}/(width*2.5066283)*{pulse}")
    vectors = " ".join(vector for copy in range(len(times) + 1) for vector in injection_signal(copy))
    lines += [".param width=0.2p", f".tran {STEP} {stop:.4g} 0 {STEP}", ".control", f"save {vectors}",
              "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {vectors}", ".endc"]
    return corner.deck(f"impulse sensitivity at band {PN_BAND}, vtune {vtune:g} V, {len(times)} injected copies",
                       "\n".join(lines), header)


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


def line_reading(corner, cur, vtune, name, line=None, current=0.0):
    """Frequency in Hz and the mean voltage of every line in FREQUENCY_WINDOW, with a DC test
    current into one line, or none."""
    nodes = sorted({f"v(xdut.{node})" for moved in LINES for node in (moved, LINES[moved]) if node})
    vectors = ["v(bp)", "v(bn)", *nodes]
    # Every deck holds a test source on each line, so that the decks differ in one value alone and
    # their step errors cancel in the difference.
    tests = [f"iline{moved} 0 xdut.{moved} dc {current if moved == line else 0:.6g}" for moved in LINES]
    body = "\n".join([bench_line(PN_BAND, cur), f"vvt vt 0 {vtune:g}", *tests,
                      control(f".tran {STEP} {FREQUENCY_WINDOW[1]:.4g} 0 {STEP}", vectors, name)])
    title = f"{line} line at {current:.4g} A" if line else "bias lines as biased"
    wave = corner.run(name, corner.deck(f"{title}, band {PN_BAND}, current code {cur}, vtune {vtune:g} V", body),
                      vectors)
    t, differential = window(wave["time"], wave["v(bp)"] - wave["v(bn)"], t_from=FREQUENCY_WINDOW[0],
                             t_to=FREQUENCY_WINDOW[1])
    levels = {}
    for moved, reference in LINES.items():
        level = wave[f"v(xdut.{moved})"] - (wave[f"v(xdut.{reference})"] if reference else 0.0)
        t, level = window(wave["time"], level, t_from=FREQUENCY_WINDOW[0], t_to=FREQUENCY_WINDOW[1])
        levels[moved] = float(np.trapezoid(level, t) / (t[-1] - t[0]))
    return measure.frequency(t, differential), levels


def bias_lines(corner, cur, vtune, label):
    """{line: FM noise in dBc/Hz at OFFSET} at one vtune.

    The test current moves each line by LINE_SHIFT at the operating point, and the sensitivity is
    taken per volt there, where .noise reads the line. In oscillation the tail node's impedance
    falls to about a third, so a sensitivity per volt read there would overstate the tail.
    """
    start = cpu_seconds()
    noise = line_noise(corner, cur, vtune, label)
    f_base, base = line_reading(corner, cur, vtune, f"line_base_{label}")
    levels = {}
    for line, (impedance, density) in noise.items():
        current = LINE_SHIFT / impedance
        f_moved, moved = line_reading(corner, cur, vtune, f"line_{line}_{label}", line, current)
        sensitivity = line_sensitivity(f_moved, f_base, LINE_SHIFT)
        levels[line] = fm_noise_dbc(sensitivity, density, OFFSET)
        print(f"{label}, vtune {vtune:g} V: {line} line {sensitivity / 1e6:.2f} MHz/V, "
              f"{math.sqrt(density) * 1e9:.3f} nV/sqrt(Hz), {impedance:.4g} ohm at the operating point, "
              f"{(moved[line] - base[line]) / current:.4g} ohm in oscillation")
    print(f"{label}, vtune {vtune:g} V: bias lines, {len(LINES) + 1} readings and one .noise deck, "
          f"{cpu_seconds() - start:.1f} s of CPU")
    return levels


def estimate(corner, cur, vtune, f0, kvco, label, isf_header):
    """Phase noise at OFFSET from the devices, the tuning path and the bias lines at one vtune.

    Returns the total in dBc/Hz and {line_label: share of the total in dB}.
    """
    start = cpu_seconds()
    build = partial(injection_deck, corner, cur, vtune, isf_header)
    isf = run_injections(build, injection_signal, INJECTED, f0, SETTLE, READ_FROM, corner.folder,
                         phases=PHASES, span=0.5, name=f"isf_{label}", simulate=corner.simulate)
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
    # 1e-4 and 3e-5 (design notes). They run at PN_RELTOL. The injections keep the corner's
    # reltol, because their copies share one time base and the step error of one cancels against
    # that of the other.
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
    # The injections are placed on the frequency that the tuning curve gives there.
    estimates, shares = {}, {}
    estimates["mid"], shares["mid"] = estimate(corner, cur, PN_VTUNE, np.interp(PN_VTUNE, KVCO_VTUNE, curve),
                                               kvco_mid, "mid", isf_header)
    if abs(vtune_peak - PN_VTUNE) > 1e-9:
        estimates["peak_kvco"], shares["peak_kvco"] = estimate(corner, cur, vtune_peak,
                                                               np.interp(vtune_peak, KVCO_VTUNE, curve), kvco_peak,
                                                               "peak_kvco", isf_header)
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
