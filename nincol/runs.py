"""Command benches: the production trim in the loop, device voltages and the phase-noise estimate."""

import csv
import sys

import numpy as np

from . import measure, trim
from .phase_noise import SimulationError
from . import netlist
from .phase_noise import add_dbc, fm_noise_dbc, phase_noise_dbc, run_injections
from .sim import DUT, ROOT, Corner, control
from .waveform import window

KICK = "80f"            # start charge, near the final amplitude
STEP = "0.5p"
SETTLE = 0.4e-9         # after a vtune step, for frequency and amplitude
DETECTOR_SETTLE = 0.5e-9
DETECTOR_READ = 0.1e-9
READ = 0.2e-9           # window of one reading
TRIM_VTUNE = (1.2, 0.6, 0.0)              # detector readings of the trim
ROW_VTUNE = (1.2, 0.9, 0.6, 0.3, 0.0)     # readings of the trimmed rows


def staircase(levels, dwell, first):
    """PWL text of a vtune source that steps through levels with 50 ps edges."""
    points = [f"0 {levels[0]}"]
    time = first
    for level in levels[1:]:
        points.append(f"{time:.4g} {points[-1].split()[1]}")
        points.append(f"{time + 50e-12:.4g} {level}")
        time += dwell
    return "pwl(" + " ".join(points) + ")", time


def windows(levels, dwell, first, settle):
    """(level, start, stop) of the reading that ends each step, after settle."""
    return [(level, first + index * dwell - (dwell - settle), first + index * dwell)
            for index, level in enumerate(levels)]


def bench_line(band, cur):
    return f"xbench vcc iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon bp bn vt harness band={band} cur={cur} on=1 kick={KICK}"


# TRIM AT 25 C, 1.8 V

def band_table(corner, header):
    """25 C frequencies in GHz of every band code at both vtune ends, as the tester reads them."""
    first = 0.6e-9
    source, stop = staircase((1.2, 0.0), first + 0.4e-9 + 0.3e-9, first)
    table = {}
    for code in trim.CODES:
        body = "\n".join([bench_line(code, trim.FREQ_CURRENT_CODE), f"vvt vt 0 {source}",
                          control(f".tran {STEP} {stop:.4g} 0 {STEP}", ["v(bp)", "v(bn)"], f"band{code}")])
        wave = corner.run(f"band{code}", corner.deck(f"trim band table, code {code}", body, header), ["v(bp)", "v(bn)"])
        t, tank = wave["time"], wave["v(bp)"] - wave["v(bn)"]
        high = measure.frequency(*window(t, tank, t_from=0.3e-9, t_to=first))
        low = measure.frequency(t, tank, t_from=first + 0.4e-9)
        table[code] = {0.0: low / 1e9, 1.2: high / 1e9}
    return table


def detector_table(corner, header, band):
    """det - detref of every current code at the chosen band code, at each trim vtune point."""
    dwell = DETECTOR_SETTLE + DETECTOR_READ
    first = 0.2e-9 + dwell
    source, stop = staircase(TRIM_VTUNE, dwell, first)
    table = {}
    for code in trim.CODES:
        vectors = ["v(det)", "v(detref)"]
        body = "\n".join([bench_line(band, code), f"vvt vt 0 {source}",
                          control(f".tran {STEP} {stop:.4g} 0 {STEP}", vectors, f"detector{code}")])
        wave = corner.run(f"detector{code}", corner.deck(f"trim detector, current code {code}", body, header), vectors)
        t, reading = wave["time"], wave["v(det)"] - wave["v(detref)"]
        table[code] = {}
        for level, start, end in windows(TRIM_VTUNE, dwell, first, DETECTOR_SETTLE):
            table[code][level] = float(np.mean(window(t, reading, t_from=start, t_to=end)[1]))
    return table


def write_table(path, header, table):
    with open(path, "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(header)
        for code, readings in sorted(table.items()):
            for vtune, value in sorted(readings.items()):
                writer.writerow([code, f"{vtune:g}", f"{value:.6f}"])


def production_trim(corner):
    """Trim as the tester does, at 25 C, 1.8 V and nominal code level, whatever the corner's conditions."""
    header = corner.header_at(temp=trim.TRIM_TEMP_C, vdd=trim.TRIM_VDD_V, vcode=trim.CODE_LEVEL_V)
    bands = corner.folder / "tester_bands.csv"
    detector = corner.folder / "tester_detector.csv"
    write_table(bands, ("band", "vtune", "f_ghz"), band_table(corner, header))
    band = trim.choose_band(trim.read_band_table(bands))
    write_table(detector, ("cur", "vtune", "det_v"), detector_table(corner, header, band))
    choice = trim.choose_current(trim.read_detector_table(detector), trim.DETECTOR_THRESHOLD_V)
    print(f"trim: band {band}, current {choice.code}" + ("" if choice.reached else ", threshold not reached"))
    return band, choice.code


# TRIMMED ROWS

def trimmed():
    corner = Corner()
    band, cur = production_trim(corner)
    dwell = SETTLE + READ
    first = 0.2e-9 + dwell
    source, stop = staircase(ROW_VTUNE, dwell, first)
    vectors = ["v(bp)", "v(bn)", "v(lop)", "v(lon)"]
    body = "\n".join([bench_line(band, cur), f"vvt vt 0 {source}",
                      control(f".tran {STEP} {stop:.4g} 0 {STEP}", vectors, "trimmed")])
    wave = corner.run("trimmed", corner.deck("trimmed codes at the corner", body), vectors)
    t = wave["time"]
    tank, lo = wave["v(bp)"] - wave["v(bn)"], wave["v(lop)"] - wave["v(lon)"]
    frequencies, tanks, los = [], [], []
    for level, start, end in windows(ROW_VTUNE, dwell, first, SETTLE):
        frequencies.append(measure.frequency(*window(t, tank, t_from=start, t_to=end)) / 1e9)
        tanks.append(measure.amplitude(*window(t, tank, t_from=start, t_to=end)))
        los.append(measure.amplitude(*window(t, lo, t_from=start, t_to=end)))
        print(f"vtune {level:.1f} V: {frequencies[-1]:.3f} GHz, tank {tanks[-1]:.4f} V, LO {los[-1]:.4f} V")
    print(f"band_code = {band}")
    print(f"current_code = {cur}")
    print(f"f_low_ghz = {min(frequencies):.4f}")
    print(f"f_high_ghz = {max(frequencies):.4f}")
    print(f"tank_min_vpk = {min(tanks):.4f}")
    print(f"tank_max_vpk = {max(tanks):.4f}")
    print(f"lo_vpk = {min(los):.4f}")


# BAND TABLE AND PUSHING

def band():
    corner = Corner()
    table = band_table(corner, corner.text)
    spans = []
    for code, readings in table.items():
        low, high = min(readings.values()), max(readings.values())
        spans.append((low, high))
        print(f"code {code}: {low:.3f} to {high:.3f} GHz")
    print(f"f_min_ghz = {min(low for low, _ in spans):.4f}")
    print(f"f_max_ghz = {max(high for _, high in spans):.4f}")
    print(f"overlap_ghz = {measure.least_overlap(spans, 57.0, 64.0):.4f}")


def frequency_at(corner, name, header, band, cur, vtune):
    body = "\n".join([bench_line(band, cur), f"vvt vt 0 {vtune}",
                      control(f".tran {STEP} 0.8n 0 {STEP}", ["v(bp)", "v(bn)"], name)])
    wave = corner.run(name, corner.deck(f"{name}, band {band}, current code {cur}", body, header), ["v(bp)", "v(bn)"])
    return measure.frequency(wave["time"], wave["v(bp)"] - wave["v(bn)"], t_from=0.4e-9)


def pushing():
    corner = Corner()
    step = 0.09
    low = frequency_at(corner, "pushing_low", corner.header_at(vdd=corner.vdd - step), 4, 7, 0.6)
    high = frequency_at(corner, "pushing_high", corner.header_at(vdd=corner.vdd + step), 4, 7, 0.6)
    print(f"f_low_supply_ghz = {low / 1e9:.4f}")
    print(f"f_high_supply_ghz = {high / 1e9:.4f}")
    print(f"ghz_per_v = {abs(measure.pushing(corner.vdd - step, low, corner.vdd + step, high)) / 1e9:.4f}")


# DEVICE VOLTAGES

VOLTS_CASES = ((0, 0.0), (0, 1.2), (7, 0.0), (7, 1.2))  # band code, vtune, all at current code 7


def volts():
    corner = Corner()
    devices = netlist.macro_devices(corner.netlist, ROOT / "circuits/nincol.spice", DUT)
    nodes = sorted({node for _, _, terminals in devices for node in terminals.values() if node != netlist.GROUND})
    vectors = [f"v({node})" for node in nodes]
    worst = {"lv": (None, None), "hbt": (None, None)}
    for band, vtune in VOLTS_CASES:
        name = f"volts_band{band}_vtune{vtune:g}"
        line = ("xbench vcc iref en band0 band1 band2 cur0 cur1 cur2 vtune lop lon bp bn vt harness "
                f"band={band} cur=7 ten=20p")
        body = "\n".join([line, f"vvt vt 0 {vtune}", control(f".tran {STEP} 3n 0 {STEP}", vectors, name)])
        wave = corner.run(name, corner.deck(f"device voltages from the enable edge, band {band}, vtune {vtune}", body),
                          vectors)
        waveforms = {node: wave[f"v({node})"] for node in nodes}
        lv_max, lv_device, vce_max, vce_device = measure.max_pair_voltage(waveforms, devices)
        print(f"band {band}, vtune {vtune:.1f} V: sg13_lv {lv_max:.4f} V at {lv_device[0]} {lv_device[1]}, "
              f"npn13G2 Vce {vce_max:.4f} V at {vce_device}")
        if worst["lv"][0] is None or lv_max > worst["lv"][0]:
            worst["lv"] = (lv_max, lv_device)
        if worst["hbt"][0] is None or vce_max > worst["hbt"][0]:
            worst["hbt"] = (vce_max, vce_device)
    print(f"lv_max_v = {worst['lv'][0]:.4f}")
    print(f"vce_max_v = {worst['hbt'][0]:.4f}")


# PHASE NOISE

OFFSET = 1e6
INJECTED = 1e-15        # against about 80 fC of tank charge
PN_BAND, PN_VTUNE = 4, 0.6
KVCO_VTUNE = (0.0, 0.3, 0.55, 0.65, 0.9, 1.2)

# Both varactor halves tune together, so the voltage that sets their capacitance is the mean
# gate voltage against their source and drain at vtune.
CONTROL = "bcontrol control 0 v = 0.5*(v(xdut.xcore.gp)+v(xdut.xcore.gn))-v(vtune)"


def tuning_curve(corner, cur):
    dwell = SETTLE + READ
    first = 0.2e-9 + dwell
    source, stop = staircase(KVCO_VTUNE, dwell, first)
    body = "\n".join([bench_line(PN_BAND, cur), f"vvt vt 0 {source}",
                      control(f".tran {STEP} {stop:.4g} 0 {STEP}", ["v(bp)", "v(bn)"], "tuning")])
    wave = corner.run("tuning", corner.deck("tuning curve at band 4", body), ["v(bp)", "v(bn)"])
    t, tank = wave["time"], wave["v(bp)"] - wave["v(bn)"]
    return np.array([measure.frequency(*window(t, tank, t_from=start, t_to=end))
                     for _, start, end in windows(KVCO_VTUNE, dwell, first, SETTLE)])


def noise_density(corner, cur, output, source, frequency):
    """Single-sided density at frequency: input-referred in A2/Hz, or at output in V2/Hz with source None."""
    name = "noise_tank" if source == "iinj" else "noise_tuning"
    body = "\n".join([bench_line(PN_BAND, cur), f"vvt vt 0 {PN_VTUNE}", "iinj bn bp dc 0 ac 1", CONTROL,
                      f".noise {output} {source or 'iinj'} lin 2 {frequency:.6g} {frequency * 1.001:.6g}",
                      ".control", "run", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
                      f"wrdata {name}.dat inoise_spectrum onoise_spectrum", ".endc"])
    wave = corner.run(name, corner.deck(f"{name}, .noise at the operating point", body),
                      ["inoise_spectrum", "onoise_spectrum"])
    return float(wave["inoise_spectrum" if source else "onoise_spectrum"][0] ** 2)


def injection_template(corner, cur):
    body = "\n".join([bench_line(PN_BAND, cur), f"vvt vt 0 {PN_VTUNE}",
                      ".param tinj={inject_time} qinj={charge} width=0.2p",
                      "binj bn bp i = qinj/(width*2.5066283)*exp(-0.5*((time-tinj)/width)*((time-tinj)/width))",
                      f".tran {STEP} 1.6n 0 {STEP}", ".control", "save v(bp) v(bn)", "run",
                      "set wr_singlescale", "set wr_vecnames", "wrdata {wrdata} v(bp) v(bn)", ".endc"])
    return corner.deck("impulse sensitivity at band 4, vtune 0.6 V", body)


def pn():
    corner = Corner()
    _, cur = production_trim(corner)
    isf = run_injections(injection_template(corner, cur), ("v(bp)", "v(bn)"), INJECTED, 0.5e-9, 1.2e-9,
                         corner.folder / "isf", phases=10)
    tank_noise = noise_density(corner, cur, "v(bp,bn)", "iinj", isf.f0)
    device = isf.phase_noise_dbc(tank_noise, OFFSET)

    curve = tuning_curve(corner, cur)
    slopes = np.diff(curve) / np.diff(KVCO_VTUNE)
    kvco_here = slopes[KVCO_VTUNE.index(0.55)]
    control_noise = noise_density(corner, cur, "v(control)", None, OFFSET)
    tuning = fm_noise_dbc(abs(kvco_here), control_noise, OFFSET)
    total = add_dbc(device, tuning)

    print(isf.summary(tank_noise, OFFSET))
    print(f"tank noise, input-referred at f0 = {tank_noise:.4g} A2/Hz")
    print(f"current_code = {cur}")
    print(f"pn_devices_dbc = {device:.3f}")
    print(f"pn_tuning_dbc = {tuning:.3f}")
    print(f"tuning_share_db = {tuning - total:.3f}")
    print(f"kvco_ghz_per_v = {kvco_here / 1e9:.4f}")
    print(f"peak_kvco_ghz_per_v = {np.max(np.abs(slopes)) / 1e9:.4f}")
    print(f"pn1m_dbc = {total:.3f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"trimmed": trimmed, "band": band, "pushing": pushing, "volts": volts, "pn": pn}
    if len(argv) != 1 or argv[0] not in commands:
        raise SystemExit(f"usage: python3 -m nincol.runs {{{','.join(commands)}}}")
    try:
        commands[argv[0]]()
    except (SimulationError, ValueError, trim.TrimError) as failure:
        print(f"{argv[0]}: {failure}", file=sys.stderr)
        raise SystemExit(1) from None


if __name__ == "__main__":
    main()
