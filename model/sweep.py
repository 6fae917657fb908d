"""Time to 2.0 V from cold against the storage capacitance and the cell voltage, from the fitted model"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

from model.bench import BenchError, run_model

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
VOLTAGES = (0.44, 0.5, 0.75, 1.0)
CAPACITANCES = (100e-12, 1e-9, 10e-9, 100e-9, 1e-6, 10e-6)
LOAD_RES = 10e6
OUTPUT = ROOT / "doc" / "start_time_sweep.rst"


def step_for(capacitance):
    """Model time step that gives about 2e5 steps to 2.0 V at a microampere."""
    return max(10e-9, 10 * capacitance)


def fit_corner(corner, folder, jobs):
    """cold_start at every cell voltage of the sweep, through signoff, which leaves each fit's parameters."""
    voltages = ",".join(f"{voltage:g}" for voltage in VOLTAGES)
    command = ["signoff", "sim", "signoff/light_kindle.toml", "cold_start", "--corner", corner,
               "--at", f"vdd={voltages}", "-j", str(jobs), "--out", str(folder)]
    print(f"sweep: fitting at {corner} ({' '.join(command)})", flush=True)
    subprocess.run(command, cwd=ROOT, check=False)


def parameters_of(path):
    """Fitted parameters from a defparam include written by model/fit.py."""
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"defparam dut\.(\w+) = (\S+);", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise BenchError(f"{path} holds no parameters")
    return found


def failure_of(run):
    """Last error line of a cold_start run that left no parameters."""
    log = run / "command.log"
    lines = [line for line in log.read_text().splitlines() if "error" in line] if log.is_file() else []
    return lines[-1].split("failed:")[-1].strip() if lines else "no command log"


def start_time(parameters, capacitance, folder, step):
    """Model's time to 2.0 V into the capacitance and 10 Mohm, in seconds, or None if not reached."""
    folder.mkdir(parents=True, exist_ok=True)
    settings = dict(parameters, STEP=step)
    result = run_model(settings, folder, load_cap=capacitance, load_res=LOAD_RES, bound=max(3e-3, 1e8 * capacitance))
    return result["t_2v0_us"] * 1e-6 if "t_2v0_us" in result else None


def text_of(seconds):
    if seconds is None:
        return "not reached"
    for scale, unit in ((1, "s"), (1e-3, "ms"), (1e-6, "us")):
        if seconds >= scale:
            return f"{seconds / scale:.3g} {unit}"
    return f"{seconds * 1e6:.3g} us"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "sweep"), help="run folder")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--no-fit", action="store_true", help="use the fits already in the run folder")
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out).resolve()
    corners = arguments.corners.split(",")
    rows = []
    failures = []
    worst_step_error = 0.0
    for corner in corners:
        if not arguments.no_fit:
            fit_corner(corner, out / corner, arguments.jobs)
        for voltage in VOLTAGES:
            run = out / corner / "spec" / "cold_start" / f"{corner}_vdd_{voltage}"
            include = run / "kindle_params.svh"
            if not include.is_file():
                reason = failure_of(run)
                print(f"sweep: {corner} {voltage:g} V: no fit ({reason})", flush=True)
                rows.append((corner, voltage, ["no fit"] * len(CAPACITANCES)))
                failures.append(f"{corner} at {voltage:g} V: {reason}.")
                continue
            parameters = parameters_of(include)
            times = []
            for capacitance in CAPACITANCES:
                folder = out / "model" / f"{corner}_{voltage:g}_{capacitance:g}"
                times.append(start_time(parameters, capacitance, folder, step_for(capacitance)))
                print(f"sweep: {corner} {voltage:g} V {capacitance:g} F: {text_of(times[-1])}", flush=True)

            # Check the largest load again at half the step
            largest = CAPACITANCES[-1]
            half = start_time(parameters, largest, out / "model" / f"{corner}_{voltage:g}_half", step_for(largest) / 2)
            if times[-1] is not None and half is not None:
                worst_step_error = max(worst_step_error, abs(half - times[-1]) / half)
            elif (times[-1] is None) != (half is None):
                raise BenchError(f"{corner} {voltage:g} V: the half step changes whether 2.0 V is reached")
            rows.append((corner, voltage, [text_of(time) for time in times]))
    if worst_step_error > 0.01:
        raise BenchError(f"halving the model's step moves a start time by {worst_step_error * 100:.2f} %")

    # Write the table
    header = ["Corner", "Cell Voc", "100 pF", "1 nF", "10 nF", "100 nF", "1 uF", "10 uF"]
    lines = [".. Generated by model/sweep.py from the model fitted at each corner and cell voltage; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(header))
    for corner, voltage, cells in rows:
        lines.append("   * - " + "\n     - ".join([corner, f"{voltage:g} V"] + cells))
    lines += [""] + [f"No fit at {failure}" for failure in failures]
    lines += ["", f"Halving the model's time step moved the 10 uF times by at most {worst_step_error * 100:.2f} %.", ""]
    OUTPUT.write_text("\n".join(lines))
    print(f"sweep: wrote {OUTPUT.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
