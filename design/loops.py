"""Loop gain, phase margin and step settling of the bias and tail loops at the tt, slow and fast corners."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))

from nincol.waveform import read_wrdata  # noqa: E402
from point import CORNERS, header, spiceinit  # noqa: E402

POINTS = {"tt": (25, 1.8, 1.2), "slow": (0, 1.71, 1.14), "fast": (85, 1.89, 1.26)}  # C, V, code level
VTUNE = (0.0, 1.2)
BOOST_VTUNE = (0.0, 0.15, 0.3, 0.45, 0.6, 1.2)
SWEEP = "dec 20 100 100g"
MARGIN = 45.0          # degrees
TOLERANCE = 0.01       # settling band, share of the step
RISE = 0.1e-9
BOOST_LEVELS = (0.0, 0.3, 0.6)
VTUNE_STEP = 0.02
NODE_VTUNE = 0.6
WORKERS = 2

# TRANSIENTS
# The vref divider and the boost settle slowly on itail, so its steps get long windows at a
# coarser time step. The coarse step reads the first 100 ns of a step 20% fast, so the step
# sources carry a breakpoint every FINE for DENSE after each edge.
RUNS = {"nodes": (200e-9, 0.25e-9), "itail": (10e-6, 5e-9)}  # window, largest time step
FINE = 0.25e-9
DENSE = 250e-9


@dataclass(frozen=True)
class Loop:
    name: str
    label: str
    cell: str
    instance: str
    terminals: tuple   # terminals moved to the probe, counted from 0
    kind: str          # "return": cut at a device output; "shunt": node split at a follower
    node: str          # stepped and watched in the transient
    step: float        # A into the node; the boost loop steps vtune instead
    run: str = "nodes"


# A step on iref or pz moves every mirror gate behind a filter for microseconds, so those
# steps come last in their transient.
LOOPS = (
    Loop("boost", "low-vtune boost", "nincol_tail", "xmpv", (0,), "return", "xdut.itail", 0.0, "itail"),
    Loop("line", "base line (xqref)", "nincol_tail", "xqref", (0,), "return", "xdut.itail", 3e-6, "itail"),
    Loop("vb", "vb shunt (xmob)", "nincol_bias", "xmob", (2, 3), "shunt", "xdut.vb", -10e-6),
    Loop("vcas", "vcas shunt (xmoc)", "nincol_bias", "xmoc", (2, 3), "shunt", "xdut.vcas", -10e-6),
    Loop("vbank", "vbank follower (xqkf)", "nincol_bias", "xqkf", (2,), "shunt", "xdut.vbank", -10e-6),
    Loop("gb", "vb replica diode (xmpb)", "nincol_bias", "xmpb", (0,), "return", "xdut.xbias.gb", -1e-6),
    Loop("gc", "vcas replica diode (xmpc)", "nincol_bias", "xmpc", (0,), "return", "xdut.xbias.gc", -1e-6),
    Loop("nb", "bank diode (xqkd)", "nincol_bias", "xqkd", (0,), "return", "xdut.xbias.nb", 0.1e-6),
    Loop("wb", "Widlar diode (xqw1)", "nincol_bias", "xqw1", (0,), "return", "xdut.xbias.wb", 0.5e-6),
    Loop("pw", "PTAT mirror (xmpw)", "nincol_bias", "xmpw", (0,), "return", "xdut.xbias.pw", -0.4e-6),
    Loop("iref", "input mirror (xmin)", "nincol_bias", "xmin", (0,), "return", "iref", 1e-6),
    Loop("pz", "zero-TC rail (xmpz)", "nincol_bias", "xmpz", (0,), "return", "xdut.xbias.pz", -1e-6),
)


# LOOP GAIN

def return_ratio(va_voltage, iv_voltage, iv_current):
    """Loop gain from the two injections of a series probe whose + terminal faces the loop's output.

    va_voltage is the + terminal's voltage with 1 V injected, iv_voltage and iv_current the probe
    current (+ to -) with 1 V and with 1 A injected at the - terminal. Negative feedback gives a
    positive T at DC.
    """
    vb = va_voltage - 1
    tv = -va_voltage / vb
    ti = -iv_current / (iv_current + 1)
    return (tv * ti - 1) / (tv + ti + 2)


def shunt_ratio(iv_current):
    """Admittance of the follower over that of the rest of its node, from the 1 A injection.

    The follower senses its own source, so no cut separates sense from drive. Its node impedance
    is Z_rest / (1 + T), and T takes the place of the loop gain.
    """
    return -iv_current / (iv_current + 1)


def margins(frequency, gain):
    """DC gain, the unity-gain crossings with their phase margins, and the least gain margin in dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or gain.shape != frequency.shape:
        raise ValueError("loop gain needs a sweep of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequency) <= 0):
        raise ValueError("loop gain sweep holds NaN or is not rising in frequency")
    if np.any(gain == 0):
        raise ValueError("loop gain is zero at a point of the sweep")
    x = np.log(frequency)
    level = np.log(abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    crossings = []
    for index in np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:])):
        share = level[index] / (level[index] - level[index + 1]) if level[index] != level[index + 1] else 0.0
        at = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((float(np.exp(x[index] + share * (x[index + 1] - x[index]))), 180.0 - abs(at)))

    turned = abs(phase) - 180.0
    reversals = [level[0]] if abs(turned[0]) < 1.0 else []
    for index in np.flatnonzero(np.sign(turned[:-1]) != np.sign(turned[1:])):
        share = turned[index] / (turned[index] - turned[index + 1])
        reversals.append(level[index] + share * (level[index + 1] - level[index]))
    gain_margin = min((-20 * value / np.log(10) for value in reversals), default=np.inf)
    return complex(gain[0]), crossings, float(gain_margin)


def worst_crossing(crossings):
    """(frequency, margin) of the crossing with the least phase margin, or None."""
    return min(crossings, key=lambda crossing: crossing[1], default=None)


def least_margin(readings):
    """The (level, dc, crossing, gain margin) reading with the least phase margin, else the least gain margin."""
    return min(readings, key=lambda reading: (reading[2][1] if reading[2] else np.inf, reading[3]))


# SETTLING

def settling(t, y, start, end, tolerance=TOLERANCE):
    """Time from start until y stays within tolerance of its step, the step, and the overshoot as a share of it.

    The step runs from the mean over the 5% of the window length before start to the mean over
    the last 5% of the window. A window still moving at its end raises ValueError.
    """
    rest = (end - start) / 20
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("settling needs finite, equal-length time and signal")
    before = y[(t >= start - rest) & (t < start)]
    last = y[(t >= end - rest) & (t <= end)]
    earlier = y[(t >= end - 2 * rest) & (t < end - rest)]
    if min(before.size, last.size, earlier.size) < 2:
        raise ValueError(f"too few points around the window {start:g} to {end:g} s")
    initial, final = before.mean(), last.mean()
    step = final - initial
    if abs(step) < 1e-6:
        raise ValueError(f"no step in the window {start:g} to {end:g} s ({step:.3g})")
    if abs(earlier.mean() - final) > tolerance / 2 * abs(step):
        raise ValueError(f"still moving at the end of the window {start:g} to {end:g} s")
    inside = (t >= start) & (t <= end)
    times = t[inside]
    overshoot = max(0.0, float(np.max((y[inside] - final) * np.sign(step)))) / abs(step)
    band = tolerance * abs(step)
    deviation = abs(y[inside] - final)
    outside = np.flatnonzero(deviation > band)
    if outside.size == 0:
        return 0.0, float(step), overshoot
    last = outside[-1]
    if last + 1 >= times.size:
        raise ValueError(f"outside the band at the end of the window {start:g} to {end:g} s")
    share = (deviation[last] - band) / (deviation[last] - deviation[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - start), float(step), overshoot


def longest(settled):
    """The ((time, step, overshoot), level) entry that takes longest to settle."""
    return max(settled, key=lambda entry: entry[0][0])


# NETLIST

def probed_cell(text, loops):
    """The cell text with a series probe and an injection source cut in at each loop."""
    lines = text.splitlines()
    for loop in loops:
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [loop.instance]]
        if len(found) != 1:
            raise SystemExit(f"loops: {len(found)} instances named {loop.instance} in {loop.cell}")
        index = found[0]
        fields = lines[index].partition(";")[0].split()
        if max(loop.terminals) + 2 >= len(fields):
            raise SystemExit(f"loops: {loop.instance} has fewer terminals than the probe moves")
        nodes = {fields[terminal + 1] for terminal in loop.terminals}
        if len(nodes) != 1:
            raise SystemExit(f"loops: terminals {loop.terminals} of {loop.instance} sit on {sorted(nodes)}")
        node = nodes.pop()
        for terminal in loop.terminals:
            fields[terminal + 1] = f"loop_{loop.name}"
        lines[index] = " ".join(fields)
        lines[index + 1:index + 1] = [f"vloop_{loop.name} loop_{loop.name} {node} dc 0 ac 0",
                                      f"iloop_{loop.name} 0 {node} dc 0 ac 0"]
    return "\n".join(lines) + "\n"


def blocks(tree):
    """Instance name of each cell in the top netlist."""
    top = (tree / "circuits/nincol.spice").read_text()
    section = re.search(r"^\.subckt nincol\s.*?^\.ends", top, flags=re.M | re.S)
    if section is None:
        raise SystemExit("loops: circuits/nincol.spice holds no subckt nincol")
    names = {}
    for line in re.sub(r"\n\+", " ", section.group(0)).splitlines():
        fields = line.partition(";")[0].split()
        if fields and fields[0].lower().startswith("x"):
            names[fields[-1]] = fields[0]
    return names


def cells(tree):
    """Every netlist of circuits/ and the LO load, with the probes in the tail and bias."""
    texts = []
    for path in sorted((tree / "circuits").glob("*.spice")):
        text = path.read_text()
        probed = [loop for loop in LOOPS if loop.cell == path.stem]
        texts.append(probed_cell(text, probed) if probed else text)
    missing = {loop.cell for loop in LOOPS} - {path.stem for path in (tree / "circuits").glob("*.spice")}
    if missing:
        raise SystemExit(f"loops: no netlist for {', '.join(sorted(missing))} in {tree / 'circuits'}")
    texts.append((tree / "benches/mixer_lo.spice").read_text())
    return "".join(texts)


# STEPS

def windows(run):
    """(loop, vtune, start, end) of every step window of one transient, in its order."""
    window = RUNS[run][0]
    time, rows = window / 4, []
    if run == "itail":
        for level in BOOST_LEVELS:
            if level != BOOST_LEVELS[0]:
                time += window
            rows.append(("boost", level, time, time + window))
            time += window
    level = BOOST_LEVELS[-1] + VTUNE_STEP if run == "itail" else NODE_VTUNE
    for loop in LOOPS:
        if loop.run == run and loop.name != "boost":
            rows.append((loop.name, level, time, time + window))
            time += window
    return rows


def nanoseconds(time):
    return f"{time * 1e9:.6g}n"


def levels(loop):
    return BOOST_VTUNE if loop.name == "boost" else VTUNE


def edge(start, before, after, run):
    """PWL corners of one step, with the breakpoints that hold a coarse run to FINE after it."""
    points = [(start, before), (start + RISE, after)]
    if RUNS[run][1] > FINE:
        points += [(start + RISE + FINE * (count + 1), after) for count in range(round(DENSE / FINE))]
    return points


def pwl(points):
    pairs = [f"{nanoseconds(time)} {value:g}" for time, value in points]
    return "pwl(" + "\n+ ".join(" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)) + ")"


def steps_text(run):
    rows = windows(run)
    window = RUNS[run][0]
    if run == "itail":
        points, last = [(0.0, BOOST_LEVELS[0])], BOOST_LEVELS[0]
        for name, level, start, _ in rows:
            if name != "boost":
                continue
            if level != last:
                points += [(start - window, last), (start - window + RISE, level)]
            points += edge(start, level, level + VTUNE_STEP, run)
            last = level + VTUNE_STEP
        lines = [f"vvt vt 0 dc {BOOST_LEVELS[0]:g} {pwl(points)}"]
    else:
        lines = [f"vvt vt 0 dc {NODE_VTUNE:g}"]
    for loop in LOOPS:
        if loop.run == run and loop.name != "boost":
            start = next(start for name, _, start, _ in rows if name == loop.name)
            lines.append(f"istep_{loop.name} 0 {loop.node} {pwl([(0.0, 0.0)] + edge(start, 0.0, loop.step, run))}")
    return "\n".join(lines) + "\n"


def control_text(names, run):
    """For the nodes run the AC injections at every vtune level, then the transient of the run's steps."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for level in BOOST_VTUNE if run == "nodes" else ():
        lines.append(f"alter vvt dc = {level:g}")
        for loop in LOOPS:
            if level not in levels(loop):
                continue
            index = levels(loop).index(level)
            block = f"xdut.{names[loop.cell]}"
            probe, current = f"{block}.loop_{loop.name}", f"v.{block}.vloop_{loop.name}#branch"
            for injection, source in (("v", f"v.{block}.vloop_{loop.name}"), ("i", f"i.{block}.iloop_{loop.name}")):
                if injection == "v" and loop.kind == "shunt":
                    continue
                lines += [f"alter @{source}[acmag] = 1", f"ac {SWEEP}",
                          f"let a_re = real(v({probe}))", f"let a_im = imag(v({probe}))",
                          f"let i_re = real({current})", f"let i_im = imag({current})",
                          f"wrdata ac_{loop.name}_{index}_{injection}.dat a_re a_im i_re i_im",
                          "destroy all", f"alter @{source}[acmag] = 0"]
    if run == "nodes":
        lines.append(f"alter vvt dc = {NODE_VTUNE:g}")
    watched = " ".join(sorted({f"v({loop.node})" for loop in LOOPS if loop.run == run}))
    step = RUNS[run][1]
    lines += [f"save {watched}", f"tran {nanoseconds(step)} {nanoseconds(windows(run)[-1][3])}",
              f"wrdata steps.dat {watched}", ".endc"]
    return "\n".join(lines) + "\n"


# RUN

def simulate(folder, corner, run, netlist, names):
    temp, vdd, vcode = POINTS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.inc").write_text(header(*CORNERS[corner], temp, vdd, vcode, seed=None))
    (folder / "cells.spice").write_text(netlist)
    (folder / "steps.inc").write_text(steps_text(run))
    (folder / "control.inc").write_text(control_text(names, run))
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "loops.sp").write_text((ROOT / "design/loops.sp").read_text())
    for stale in list(folder.glob("ac_*.dat")) + [folder / "steps.dat"]:
        stale.unlink(missing_ok=True)
    with open(folder / "loops.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}).returncode
    text = (folder / "loops.log").read_text().lower()
    failures = [marker for marker in ("timestep too small", "error", "aborted", "fatal") if marker in text]
    if status != 0 or failures:
        raise SystemExit(f"loops: ngspice failed in {folder} (status {status}, {', '.join(failures) or 'no marker'})")


def complex_columns(path):
    columns = read_wrdata(path, ["a_re", "a_im", "i_re", "i_im"])
    return (columns["frequency"], columns["a_re"] + 1j * columns["a_im"], columns["i_re"] + 1j * columns["i_im"])


def loop_gain(folder, loop, index):
    frequency, _, iv_current = complex_columns(folder / f"ac_{loop.name}_{index}_i.dat")
    if loop.kind == "shunt":
        return frequency, shunt_ratio(iv_current)
    voltage_frequency, va_voltage, iv_voltage = complex_columns(folder / f"ac_{loop.name}_{index}_v.dat")
    if not np.array_equal(frequency, voltage_frequency):
        raise ValueError(f"{folder}: the two injections of {loop.name} differ in frequency")
    return frequency, return_ratio(va_voltage, iv_voltage, iv_current)


def evaluate(folder):
    """Per loop: the vtune level with the least phase margin, its figures, and the longest settling."""
    steps = {run: read_wrdata(folder / run / "steps.dat") for run in RUNS}
    results = {}
    for loop in LOOPS:
        readings = []
        for index, level in enumerate(levels(loop)):
            dc, crossings, gain_margin = margins(*loop_gain(folder / "nodes", loop, index))
            readings.append((level, dc, worst_crossing(crossings), gain_margin))
        worst = least_margin(readings)
        waves = steps[loop.run]
        settled = [(settling(waves["time"], waves[f"v({loop.node})"], start, end), level)
                   for name, level, start, end in windows(loop.run) if name == loop.name]
        (time, step, overshoot), level = longest(settled)
        results[loop.name] = worst, (time, step, overshoot, level)
    return results


def row(loop, corner, figures):
    (level, dc, crossing, gain_margin), (time, step, overshoot, step_level) = figures
    unity = f"{crossing[0] / 1e6:10.3g} MHz" if crossing else "      none    "
    margin = f"{crossing[1]:6.1f} deg" if crossing else "   none   "
    flag = "  below 45 degrees" if crossing and crossing[1] < MARGIN else ""
    gain = f"{gain_margin:5.1f} dB" if np.isfinite(gain_margin) else "   none"
    return (f"{loop.label:30s} {corner:5s} {level:5.2f} {dc.real:+10.3g} {unity} {margin} {gain}  "
            f"{time * 1e9:6.1f} ns {overshoot * 100:5.1f} %  ({step * 1e3:+.3g} mV at vtune {step_level:.2f}){flag}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 design/loops.py")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--tree", type=Path, default=ROOT, help="checkout whose circuits/ and benches/ are read")
    parser.add_argument("--corners", nargs="+", choices=tuple(POINTS), default=list(POINTS))
    arguments = parser.parse_args(argv)
    folder, tree = arguments.folder.resolve(), arguments.tree.resolve()

    # Read the netlists once, so that every run simulates the same circuit while they are edited
    netlist, names = cells(tree), blocks(tree)
    jobs = [(corner, run) for corner in arguments.corners for run in RUNS]
    with ThreadPoolExecutor(WORKERS) as pool:
        list(pool.map(lambda job: simulate(folder / job[0] / job[1], *job, netlist, names), jobs))

    failed = False
    print(f"{'loop':30s} {'corner':5s} {'vtune':5s} {'T(0)':>10s} {'unity gain':>14s} {'margin':>10s} "
          f"{'gain margin':>8s}  settling to 1%, overshoot")
    for corner in arguments.corners:
        try:
            results = evaluate(folder / corner)
        except ValueError as failure:
            print(f"loops: {corner}: {failure}", file=sys.stderr)
            failed = True
            continue
        for loop in LOOPS:
            print(row(loop, corner, results[loop.name]))
    print("vtune: level of the least phase margin (or gain margin). Return loops are cut by a series probe "
          "(two injections), the shunts split at the follower's source. Settling from steps at 0.25 ns, "
          "on itail at 5 ns.")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
