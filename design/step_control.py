import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "design"))
from nincol import measure  # noqa: E402
from nincol.sim import control  # noqa: E402
from nincol.tester import FREQUENCY_WINDOW, LEVEL_WINDOW, STEP, bench_line  # noqa: E402
from nincol.waveform import read_wrdata, window  # noqa: E402
from point import run_corner  # noqa: E402

VECTORS = ["v(bp)", "v(bn)", "v(det)", "v(detref)"]
BAND, CURRENT, VTUNE = 4, 4, 0.6

# Option sets against the benches' own (gear, reltol 1e-4, trtol 7, 0.5 ps); the first two
# tighten the step and stand as the reference
VARIANTS = {
    "trtol 1, 0.1 ps": ("0.1p", ".option trtol=1"),
    "trtol 2, 0.25 ps": ("0.25p", ".option trtol=2"),
    "benches": (STEP, ""),
    "klu": (STEP, ".option klu"),
    "trtol 10": (STEP, ".option trtol=10"),
    "chgtol 1e-13": (STEP, ".option chgtol=1e-13"),
}


def deck(corner, name, step, option):
    body = "\n".join([bench_line(BAND, CURRENT), f"vvt vt 0 {VTUNE:g}", option,
                      control(f".tran {step} {LEVEL_WINDOW[1]:.4g} 0 {step}", VECTORS, name)])
    return corner.deck(f"step control, {name}", body.replace("\nrun\n", "\nrun\nrusage traniter tranpoints\n"))


def run(folder, name, text):
    """CPU seconds, the ngspice log and the waveforms of one deck."""
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text()
    if status != 0 or re.search(r"timestep too small|error", text, re.I):
        raise SystemExit(f"step_control: {name} failed, see {log}")
    return usage.ru_utime, text, read_wrdata(folder / f"{name}.dat", VECTORS)


def figures(wave):
    t = wave["time"]
    tank = wave["v(bp)"] - wave["v(bn)"]
    detected = wave["v(det)"] - wave["v(detref)"]
    return (measure.frequency(*window(t, tank, t_from=FREQUENCY_WINDOW[0], t_to=FREQUENCY_WINDOW[1])) / 1e9,
            measure.frequency(*window(t, tank, t_from=LEVEL_WINDOW[0], t_to=LEVEL_WINDOW[1])) / 1e9,
            measure.amplitude(*window(t, tank, t_from=LEVEL_WINDOW[0], t_to=LEVEL_WINDOW[1])),
            float(window(t, detected, t_from=LEVEL_WINDOW[0], t_to=LEVEL_WINDOW[1])[1].mean()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 design/step_control.py")
    parser.add_argument("run", type=Path, help="command bench run folder of signoff sim (header.spice, cells.spice)")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--copies", type=int, nargs="+", default=[1, 2, 4, 8])
    arguments = parser.parse_args(argv)

    corner = run_corner(arguments.run, arguments.folder)
    folder = corner.folder

    # ACCURACY AND CPU OF ONE READING
    print(f"band {BAND}, current code {CURRENT}, vtune {VTUNE:g} V, kicked, {LEVEL_WINDOW[1] * 1e9:g} ns")
    print(f"{'options':>18} {'cpu_s':>6} {'iter':>6} {'points':>6} {'f_0.2_ghz':>10} {'f_0.6_ghz':>10} "
          f"{'tank_v':>8} {'det_v':>8}")
    for label, (step, option) in VARIANTS.items():
        name = "run_" + re.sub(r"\W+", "_", label)
        cpu, log, wave = run(folder, name, deck(corner, name, step, option))
        counts = [re.search(rf"{key} = (\d+)", log) for key in ("Transient iterations", "Transient timepoints")]
        if not all(counts):
            raise SystemExit(f"step_control: {name}.log has no iteration counts")
        print(f"{label:>18} {cpu:6.1f} {counts[0].group(1):>6} {counts[1].group(1):>6} "
              + " ".join(f"{value:10.4f}" if index < 2 else f"{value:8.5f}"
                         for index, value in enumerate(figures(wave))))

    # RUNS AT ONCE
    # The benches' reading, run alone and with copies of itself beside it
    text = deck(corner, "copy", STEP, "")
    for copies in arguments.copies:
        names = [f"copies{copies}_{index}" for index in range(copies)]
        with ThreadPoolExecutor(copies) as pool:
            cpus = list(pool.map(lambda name: run(folder, name, text.replace("copy.dat", f"{name}.dat"))[0], names))
        print(f"{copies} at once: CPU {min(cpus):.1f} to {max(cpus):.1f} s a reading, mean {sum(cpus) / copies:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
