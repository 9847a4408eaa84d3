import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
from nincol import measure, trim  # noqa: E402
from nincol.sim import Corner, SimulationError, control  # noqa: E402
from nincol.tester import FREQUENCY_WINDOW, LEVEL_WINDOW, STEP, bench_line  # noqa: E402
from nincol.waveform import window  # noqa: E402
from point import CORNERS, header, prepare  # noqa: E402

# temperature, supply and code level of each corner
POINTS = {"tt": (25, 1.8, 1.2), "slow": (0, 1.71, 1.14), "fast": (85, 1.89, 1.26)}
LATER = 3e-9
STEP_AT = 3.8e-9
STOP = 7.6e-9
TOLERANCE = 0.01

# Reading windows of the benches, in seconds after the kick, with what each window is read for
# (frequency, amplitude, detector). The benches read no window after a vtune step, so the step is
# held to the plan's settling budget alone.
AFTER_KICK = {"frequency readings": (FREQUENCY_WINDOW, (0,)),
              "amplitude and detector readings": (LEVEL_WINDOW, (0, 1, 2))}
AFTER_STEP = {"vtune step, 0.6 ns after": (LEVEL_WINDOW, (0, 1, 2))}

CM_KICK = 80e-15
CM_AT = 0.3e-9
CM_WINDOWS = ((0.05e-9, 0.25e-9), (0.45e-9, 0.65e-9))
CM_STOP = 1.0e-9
CM_DECAY = 0.5


def corner_header(name):
    return header(*CORNERS[name], *POINTS[name])


def corner_for(folder, name):
    temp, vdd, vcode = POINTS[name]
    prepare(folder, corner_header(name))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return Corner({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                   "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": str(vdd),
                   "SIGNOFF_VCODE": str(vcode)})


def reading(t, tank, detector, start, stop):
    frequency = measure.frequency(*window(t, tank, t_from=start, t_to=stop)) / 1e9
    amplitude = measure.amplitude(*window(t, tank, t_from=start, t_to=stop))
    detected = float(np.mean(window(t, detector, t_from=start, t_to=stop)[1]))
    return frequency, amplitude, detected


def windows_run(corner):
    """Each window against the same window 3 ns later; the largest relative difference after the kick and after the step."""
    source = f"pwl(0 1.2 {STEP_AT:.4g} 1.2 {STEP_AT + 50e-12:.4g} 0)"
    vectors = ["v(bp)", "v(bn)", "v(det)", "v(detref)"]
    body = "\n".join([bench_line(4, trim.FREQ_CURRENT_CODE), f"vvt vt 0 {source}",
                      control(f".tran {STEP} {STOP:.4g} 0 {STEP}", vectors, "windows")])
    wave = corner.run("windows", corner.deck("reading windows against readings 3 ns later", body), vectors)
    t, tank, detector = wave["time"], wave["v(bp)"] - wave["v(bn)"], wave["v(det)"] - wave["v(detref)"]
    worst = []
    for event, cases in ((0.0, AFTER_KICK), (STEP_AT + 50e-12, AFTER_STEP)):
        worst.append(0.0)
        for name, ((start, stop), used) in cases.items():
            early = reading(t, tank, detector, event + start, event + stop)
            late = reading(t, tank, detector, event + start + LATER, event + stop + LATER)
            errors = [abs(early[index] - late[index]) / abs(late[index]) for index in used]
            worst[-1] = max(worst[-1], *errors)
            print(f"  {name}: {early[0]:.3f} / {late[0]:.3f} GHz, tank {early[1]:.4f} / {late[1]:.4f} V, "
                  f"detector {early[2]:.4f} / {late[2]:.4f} V, largest difference {100 * max(errors):.2f} %")
    return worst


def common_mode_run(corner):
    """Ring-down of a common-mode kick on bp and bn; returns the late over the early common-mode swing."""
    pulse = f"pwl(0 0 {CM_AT:.4g} 0 {CM_AT + 1e-12:.4g} {CM_KICK / 5e-12:.4g} {CM_AT + 6e-12:.4g} " \
            f"{CM_KICK / 5e-12:.4g} {CM_AT + 7e-12:.4g} 0)"
    line = bench_line(4, trim.FREQ_CURRENT_CODE).replace("kick=80f", "kick=1e-40")
    vectors = ["v(bp)", "v(bn)"]
    # 10 ohm across the tank holds the differential mode down and draws no common-mode current
    body = "\n".join([line, "vvt vt 0 0.6", f"ikickp 0 bp {pulse}", f"ikickn 0 bn {pulse}", "rdifferential bp bn 10",
                      control(f".tran {STEP} {CM_STOP:.4g} 0 {STEP}", vectors, "common_mode")])
    wave = corner.run("common_mode", corner.deck("common-mode kick on bp and bn", body), vectors)
    t, common = wave["time"], 0.5 * (wave["v(bp)"] + wave["v(bn)"])
    before = float(np.mean(window(t, common, t_from=CM_AT - 0.1e-9, t_to=CM_AT)[1]))
    swings = []
    for start, stop in CM_WINDOWS:
        _, part = window(t, common - before, t_from=CM_AT + start, t_to=CM_AT + stop)
        swings.append(float(np.max(np.abs(part))))
    late = (CM_AT + CM_WINDOWS[1][0], CM_AT + CM_WINDOWS[1][1])
    _, differential = window(t, wave["v(bp)"] - wave["v(bn)"], t_from=late[0], t_to=late[1])
    differential = float(np.max(np.abs(differential - differential.mean())))
    print(f"  common mode {1e3 * swings[0]:.2f} mV early, {1e3 * swings[1]:.2f} mV 0.4 ns later, "
          f"differential {1e3 * differential:.3f} mV then")
    return swings[1] / swings[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 design/envelope.py")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corners", nargs="+", default=list(POINTS), choices=list(POINTS))
    arguments = parser.parse_args(argv)
    failed = []
    for name in arguments.corners:
        corner = corner_for(arguments.folder.resolve() / name, name)
        try:
            print(f"{name}: reading windows, band 4, current code {trim.FREQ_CURRENT_CODE}, kick, vtune 1.2 to 0 V")
            kick, step = windows_run(corner)
            print(f"{name}: largest difference {100 * kick:.2f} % after the kick, {100 * step:.2f} % after the "
                  f"vtune step (at most {100 * TOLERANCE:.0f} %)")
            ratio = common_mode_run(corner)
            print(f"{name}: common mode falls to {ratio:.3f} of its early swing (at most {CM_DECAY})")
        except (SimulationError, ValueError) as failure:
            print(f"{name}: {failure}", file=sys.stderr)
            failed.append(name)
            continue
        if kick > TOLERANCE:
            failed.append(f"{name} windows")
        if step > TOLERANCE:
            failed.append(f"{name} vtune step")
        if ratio > CM_DECAY:
            failed.append(f"{name} common mode")
    if failed:
        print(f"envelope: not met at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
