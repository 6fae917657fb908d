"""Fit of the real-number model from the oscillator and pump block runs"""

import argparse
import math
import pathlib
import sys

import numpy as np

from measure import waves
from measure.post import last_periods, settled_mean
from measure.waves import WaveError

STAGES = 12
POINTS = {"0v0": 0.0, "1v0": 1.0, "2v0": 2.0, "2v8": 2.8}
LOAD_RES = 10e6
FIT_CAP = 47e-12
WINDOW = (0.5, 2.0)

# Held currents are means over two whole 15-period patterns of the doubler's ready check
WINDOW_PERIODS = 30
THERMAL = 1.380649e-23 / 1.602176634e-19


class FitError(ValueError):
    """A block run that the model can't be fitted to."""


class UnsettledError(FitError):
    """A held point whose current still moves between its last two windows; span is the run's length in s."""

    def __init__(self, message, label, volts, span):
        super().__init__(message)
        self.label, self.volts, self.span = label, volts, span


def regular_start(edges, count=8):
    """First edge from which the next count spacings are all under twice the typical spacing."""
    if edges.size < count + 2:
        raise FitError(f"{edges.size} edges, too few to find a regular clock")
    spacing = np.diff(edges)
    typical = np.median(spacing)
    for index in range(spacing.size - count + 1):
        if np.all(spacing[index:index + count] < 2 * typical):
            return float(edges[index])
    raise FitError("the edges never run regularly")


def clock_and_plates(time, vin, clock, plate):
    """Times at which the clock starts and the plates start to pump in a cold run."""
    start = regular_start(waves.crossings(time, clock, 0.5 * vin, "rise"))

    # Look for the pump's first phase only once the clock runs
    # PH1 dips to VSS near 2 us at power-up, while the low-park latch settles. With a clock period
    # near 10 us that dip passes for the first of a regular run of falls.
    falls = waves.crossings(time, plate, 0.5 * vin, "fall")
    return start, regular_start(falls[falls > start])


def pump_point(path, volts):
    """Settled pump current and operating point at one held output voltage, or FitError (UnsettledError)."""
    names = ["vin", "vb", "ph1", "i(vhold)", "i(vdetector)", "i(vcell)"]
    try:
        data = waves.read(path, names)
        bounds = last_periods(data, count=WINDOW_PERIODS, phase="ph1", windows=2)
    except WaveError as error:
        raise FitError(str(error)) from None
    time = data["time"]
    net, before = settled_mean(time, data["i(vhold)"], bounds)
    if math.isnan(net):
        raise UnsettledError(f"{path.name}: the pump current is not settled ({before * 1e9:.1f} nA before the last "
                             f"{WINDOW_PERIODS} periods, {waves.mean(time, data['i(vhold)'], bounds[-2], bounds[-1]) * 1e9:.1f} "
                             f"nA in them, {time[-1] * 1e6:.0f} us run)", path.stem.removeprefix("iv_"), volts, float(time[-1]))
    start, stop = bounds[-2], bounds[-1]
    detector = waves.mean(time, data["i(vdetector)"], start, stop)
    return {"volts": volts, "net": net, "gross": net + volts / LOAD_RES + detector, "detector": detector,
            "vin": waves.mean(time, data["vin"], start, stop), "vb": waves.mean(time, data["vb"], start, stop),
            "cell": waves.mean(time, data["i(vcell)"], start, stop), "frequency": WINDOW_PERIODS / (stop - start),
            "span": float(time[-1])}


def line(volts, currents):
    """Least-squares line I = (Voc - V)/R through the currents: Voc, R and the rms residual."""
    volts, currents = np.asarray(volts, float), np.asarray(currents, float)
    if volts.size < 3 or volts.size != currents.size or np.ptp(volts) <= 0:
        raise FitError("the line needs three or more currents at distinct voltages")
    slope, intercept = np.polyfit(volts, currents, 1)
    if not slope < 0:
        raise FitError(f"the pump current does not fall with the output ({slope * 1e9:.1f} nA/V)")
    residual = float(np.sqrt(np.mean((currents - (intercept + slope * volts)) ** 2)))
    return -intercept / slope, -1 / slope, residual


def cell_current(vin, voc, temperature, photocurrent=50e-6, shunt=1e6, series=1e3, ideality=1.3):
    """Current of the photovoltaic cell at a terminal voltage, from the cell's equation."""
    slope = ideality * THERMAL * (temperature + 273.15)
    scale = (photocurrent - voc / shunt) / math.expm1(voc / slope)
    current = photocurrent
    for _ in range(60):
        junction = vin + current * series
        diode = scale * math.expm1(junction / slope)
        residual = current - photocurrent + diode + junction / shunt
        current -= residual / (1 + series * (diode + scale) / slope + series / shunt)
    return current


def pump_current(vout, parameters):
    """The model's pump output: the Thevenin line, capped by the cell, never backwards."""
    thevenin = (parameters["OPEN_CIRCUIT"] - vout) / parameters["resistance"]
    return np.clip(thevenin, 0.0, parameters["cell_limit"])


def total_capacitance(time, vout, parameters, window=WINDOW):
    """Capacitance that the model needs to cross the window in the run's time.

    With one capacitance C on the output, C dV/dt = I(V) - V/Rload - V/Rdetector, so the time across the
    window is C times the integral of dV over that net current.
    """
    low, high = window
    first = waves.crossings(time, vout, low, "rise")
    last = waves.crossings(time, vout, high, "rise")
    if first.size == 0 or last.size == 0:
        raise FitError(f"the cold run's output does not cross {low} V and {high} V")
    volts = np.linspace(low, high, 2001)
    net = pump_current(volts, parameters) - volts / LOAD_RES - volts / parameters["DETECTOR_RES"]
    if not np.all(net > 0):
        raise FitError(f"the fitted pump gives no net current over {low} to {high} V")
    integral = float(np.sum(0.5 * (1 / net[1:] + 1 / net[:-1]) * np.diff(volts)))
    return (last[0] - first[0]) / integral


def held_points(folder):
    """Every held point's settled pump current, or FitError at the first that fails."""
    return [pump_point(pathlib.Path(folder) / f"iv_{label}.txt", volts) for label, volts in POINTS.items()]


def fit(folder, voc, temperature):
    """Model parameters and the fit's figures from the block runs in folder."""
    folder = pathlib.Path(folder)
    points = held_points(folder)

    # Thevenin line through the gross pump currents
    open_circuit, resistance, residual = line([p["volts"] for p in points], [p["gross"] for p in points])
    frequency = float(np.mean([p["frequency"] for p in points]))

    # Cell limit at the 1.0 V point: what the cell gives there less (N + 1) times the pump current
    # Take it at 1.0 V, not 0 V. With the output at 0 V the chain also conducts forward from VIN without
    # pumping (the output steps to about 0.3 V before the first plate edge), so the 0 V current overstates
    # what the pump delivers once the output is up, while VIN sags as far at 1.0 V as at 0 V.
    limited = points[1]
    vin_loaded = limited["vin"]
    overhead = limited["cell"] - (STAGES + 1) * limited["gross"]
    cell_limit = (cell_current(vin_loaded, voc, temperature) - overhead) / (STAGES + 1)

    # Detector as a resistor at the 2.8 V point
    top = points[-1]
    if not top["detector"] > 0:
        raise FitError(f"the detector current at {top['volts']} V is {top['detector'] * 1e9:.2f} nA, not positive")
    detector_res = top["volts"] / top["detector"]

    # Oscillator start and VB's rise from the cold run
    try:
        cold = waves.read(folder / "cold.txt", ["vin", "vb", "clk", "ph1", "vout"])
    except WaveError as error:
        raise FitError(str(error)) from None
    time, vin = cold["time"], cold["vin"]
    start, ready = clock_and_plates(time, vin, cold["clk"], cold["ph1"])
    boost = cold["vb"] - vin
    margin = waves.value_at(time, boost, ready)
    peak = float(boost[time >= start].max())
    if not peak > margin + 1e-3:
        raise FitError(f"VB never rises more than 1 mV above VIN + {margin:.3f} V, where the pump starts")
    vb_rise = (ready - start) / math.log(peak / (peak - margin))

    parameters = {"FREQUENCY": frequency, "PUMP_CAP": STAGES / (frequency * resistance), "OPEN_CIRCUIT": open_circuit,
                  "CELL_VOC": voc, "TEMPERATURE": temperature, "VIN_LOADED": vin_loaded, "OVERHEAD": overhead,
                  "START_DELAY": start, "VB_BOOST": peak, "VB_RISE": vb_rise, "READY_MARGIN": margin,
                  "DETECTOR_RES": detector_res}

    # Stage charge: the cold run's capacitance less the fit capacitor
    stage = total_capacitance(time, cold["vout"], dict(parameters, resistance=resistance, cell_limit=cell_limit)) - FIT_CAP
    if not stage > 0:
        raise FitError(f"the stage-charge capacitance comes out at {stage * 1e12:.1f} pF, not positive")
    parameters["STAGE_CHARGE_CAP"] = stage

    figures = {"f_mhz": frequency / 1e6, "voc_v": open_circuit, "rout_mohm": resistance / 1e6, "residual_na": residual * 1e9,
               "stage_cap_pf": stage * 1e12, "pump_cap_pf": parameters["PUMP_CAP"] * 1e12, "t_clock_us": start * 1e6,
               "t_ready_us": ready * 1e6, "vin_loaded_v": vin_loaded, "overhead_ua": overhead * 1e6,
               "cell_limit_na": cell_limit * 1e9, "detector_mohm": detector_res / 1e6}
    for point in points:
        label = f"{point['volts']:.1f}".replace(".", "v")
        figures[f"i_gross_{label}_na"] = point["gross"] * 1e9
        figures[f"i_net_{label}_na"] = point["net"] * 1e9
        figures[f"vin_{label}_v"] = point["vin"]
        figures[f"span_{label}_us"] = point["span"] * 1e6
    return parameters, figures


def write_parameters(parameters, path, instance="dut"):
    """Write the fitted parameters as defparam lines for the model's instance."""
    lines = ["// Fitted model parameters, written by model/fit.py"]
    lines += [f"defparam {instance}.{name} = {value:.9g};" for name, value in parameters.items()]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder of the block runs")
    parser.add_argument("--voc", type=float, required=True, help="cell open-circuit voltage")
    parser.add_argument("--temp", type=float, required=True, help="temperature in C")
    parser.add_argument("--write", help="parameter include to write")
    arguments = parser.parse_args(argv)
    try:
        parameters, figures = fit(arguments.folder, arguments.voc, arguments.temp)
    except FitError as error:
        print(f"error: fit failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if arguments.write:
        write_parameters(parameters, arguments.write)
    return 0


if __name__ == "__main__":
    sys.exit(main())
