#!/usr/bin/env python3
"""Datasheet curves from a finished sign-off run"""

import argparse
import csv
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.fit import POINTS as HELD_POINTS, FitError, pump_point  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "#1f5fa8", "slow": "#2a8a3a", "fast": "#b03030"}

TRACE_BENCH = """// Model trace for the datasheet
`timescale 1ns/1ps
module trace_tb;
  logic light = 1'b1;
  logic pg;
  kindle_model dut (.light(light), .hold(1'b0), .clear(1'b0), .load_en(1'b0), .pg(pg));
  `include "kindle_params.svh"
  initial begin
    repeat (1001) begin
      $display("trace %.6g %.6g", $realtime * 1e-9, dut.vout);
      #1000;
    end
    $finish;
  end
endmodule
"""


def save(figure, path):
    """Lay out, write and close one figure."""
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def model_trace(run, folder):
    """The model's output from cold with the parameters fitted in a cold_start run, or None."""
    include = run / "kindle_params.svh"
    if not include.is_file():
        return None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kindle_params.svh").write_text(include.read_text())
    (folder / "trace_tb.sv").write_text(TRACE_BENCH)
    binary = folder / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), str(folder / "trace_tb.sv"),
                    str(ROOT / "model" / "kindle_model.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("trace ")]
    return np.array(rows, dtype=float)


def cold_start(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        waves = runs / "cold_start_tr" / f"{corner}_vdd_0.5" / "waves.txt"
        if waves.is_file():
            data = np.loadtxt(waves, skiprows=1)
            axis.plot(data[:, 0] * 1e6, data[:, 2], color=COLOURS[corner], label=f"{corner}, transistors")
        else:
            print(f"plots: no cold_start_tr waves at {corner}", flush=True)
        trace = model_trace(runs / "cold_start" / f"{corner}_vdd_0.5", ROOT / "build" / "plots" / corner)
        if trace is not None:
            axis.plot(trace[:, 0] * 1e6, trace[:, 1], "--", color=COLOURS[corner], label=f"{corner}, model")
        else:
            print(f"plots: no model fit at {corner}", flush=True)
    axis.axhline(2.0, color="#888888", linewidth=0.8)
    axis.set_xlim(0, 700)
    axis.set_xlabel("time from the light (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Cold start into 100 pF and 10 Mohm, 0.5 V cell")
    axis.legend(fontsize=7, ncol=2)
    save(figure, out / "cold_start.png")


def pump_current(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        folder = runs / "cold_start" / f"{corner}_vdd_0.5"
        volts, currents = [], []
        for label, held in HELD_POINTS.items():
            try:
                point = pump_point(folder / f"iv_{label}.txt", held)
            except FitError as error:
                print(f"plots: {corner} {label} left out: {error}", flush=True)
                continue
            volts.append(held)
            currents.append(point["net"] * 1e6)
        if volts:
            axis.plot(volts, currents, "o-", color=COLOURS[corner], label=corner)
    axis.axhline(0.05, color="#888888", linewidth=0.8)
    axis.set_xlabel("VOUT (V)")
    axis.set_ylabel("net charging current (uA)")
    axis.set_title("Net pump current at the model fit's held points, 0.5 V cell")
    axis.legend(fontsize=8)
    save(figure, out / "pump_current.png")


def trip_loop(runs, out):
    values = {}
    with (runs / "values.csv").open() as stream:
        for row in csv.DictReader(stream):
            values[(row["row"], row["where"])] = float(row["value"])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for index, corner in enumerate(CORNERS):
        rise, fall = values.get(("pg_trip", corner)), values.get(("pg_fall", corner))
        if rise is None or fall is None:
            print(f"plots: no trips at {corner}", flush=True)
            continue
        high = 1.0 - 0.04 * index
        axis.plot([1.8, rise, rise, 3.0], [0, 0, high, high], color=COLOURS[corner], label=f"{corner}: rise {rise:.3f} V")
        axis.plot([3.0, fall, fall, 1.8], [high, high, 0, 0], ":", color=COLOURS[corner], label=f"{corner}: fall {fall:.3f} V")
    axis.set_xlabel("VOUT (V)")
    axis.set_ylabel("PG (relative to VOUT)")
    axis.set_title("Static trip loop of the detector")
    axis.legend(fontsize=7, ncol=2)
    save(figure, out / "trip_loop.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "signoff" / "light_kindle" / "spec"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "kindle_pump.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    runs, out = pathlib.Path(arguments.runs), pathlib.Path(arguments.out)
    if not (runs / "values.csv").is_file():
        print(f"error: {runs} holds no sign-off run", file=sys.stderr)
        return 1
    print(f"plots: from {runs}", flush=True)
    cold_start(runs, out)
    pump_current(runs, out)
    trip_loop(runs, out)
    subprocess.run([sys.executable, str(ROOT / "layout" / "kindle_pump_plot.py"), "--gds", arguments.gds], check=True, cwd=ROOT)
    print(f"plots: wrote cold_start.png, pump_current.png and trip_loop.png in {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
