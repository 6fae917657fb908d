"""Figures of the macro benches, from the waveforms that their decks write"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from measure import waves
from measure.waves import WaveError

RAMP_END = 100e-6
POINTS = {"0v0": 0.0, "0v5": 0.5, "1v0": 1.0, "2v0": 2.0, "2v8": 2.8}
SHORT_POINTS = {"2v0": 2.0, "2v8": 2.8}
STAGES = 12


def clock_edges(data, phase="xdut.ph1", start=0.0):
    """Rising edges of a phase through half of VIN."""
    time = data["time"]
    edges = waves.crossings(time, data[phase], 0.5 * data["vin"], "rise")
    return edges[edges >= start]


def osc_startup(folder):
    data = waves.read(folder / "waves.txt", ["vin", "xdut.ph1", "xdut.ph2"])
    time, vin = data["time"], data["vin"]
    late = time >= RAMP_END
    counts, first = [], []
    for phase in ("xdut.ph1", "xdut.ph2"):
        high = waves.crossings(time, data[phase], 0.8 * vin, "rise")
        low = waves.crossings(time, data[phase], 0.2 * vin, "fall")
        counts += [np.count_nonzero(high >= RAMP_END), np.count_nonzero(low >= RAMP_END)]
        first.append(high[0] if high.size else math.inf)
    figures = {"started": int(min(counts) >= 10), "vin_v": waves.mean(time, vin, time[-1] - 20e-6, time[-1]),
               "vin_min_v": float(vin[late].min())}
    if math.isfinite(max(first)):
        figures["t_start_us"] = max(first) * 1e6
    edges = clock_edges(data, start=time[-1] - 50e-6)
    if edges.size >= 2:
        figures["f_mhz"] = waves.frequency(edges) / 1e6
    return figures


def last_periods(data, count=20, phase="xdut.ph1", windows=1):
    """Edges bounding the last windows of count whole clock periods each, oldest first."""
    edges = clock_edges(data, phase)
    needed = count * windows + 1
    if edges.size < needed:
        raise WaveError(f"{edges.size} clock edges, fewer than the {needed} needed for {windows} means over {count} periods")
    return edges[-needed::count]


def settled_mean(time, value, bounds, share=0.05, floor=10e-9):
    """Mean over the last window, or nan unless the last two window means agree within share or floor."""
    last = waves.mean(time, value, bounds[-2], bounds[-1])
    before = waves.mean(time, value, bounds[-3], bounds[-2])
    if abs(last - before) > max(share * abs(last), floor):
        return math.nan, before
    return last, before


def pump_iv(folder, points=POINTS):
    figures, gross = {}, {}
    for label, volts in points.items():
        names = ["vin", "vb", "ph1", "i(vhold)", "i(vdetector)", "i(vcell)"]
        data = waves.read(folder / f"iv_{label}.txt", names + ([f"xpump.n{stage}" for stage in range(1, STAGES + 1)] if label == "2v8" else []))
        time = data["time"]

        # A clock that never ran leaves this point's currents unmeasured, which fails its rows
        try:
            bounds = last_periods(data, phase="ph1", windows=2)
        except WaveError:
            figures[f"vin_{label}_v"] = waves.mean(time, data["vin"], time[-1] / 2, time[-1])
            figures[f"vb_{label}_v"] = waves.mean(time, data["vb"], time[-1] / 2, time[-1])
            figures[f"clock_edges_{label}"] = clock_edges(data, "ph1").size
            figures[f"i_net_{label}_na"] = gross[volts] = math.nan
            continue
        start, stop = bounds[-2], bounds[-1]

        # A current still moving between the last two windows is a failed measurement
        net, before = settled_mean(time, data["i(vhold)"], bounds)
        figures[f"i_net_{label}_na"] = net * 1e9
        figures[f"i_net_{label}_before_na"] = before * 1e9
        figures[f"vin_{label}_v"] = waves.mean(time, data["vin"], start, stop)
        figures[f"vb_{label}_v"] = waves.mean(time, data["vb"], start, stop)
        figures[f"i_cell_{label}_ua"] = waves.mean(time, data["i(vcell)"], start, stop) * 1e6
        figures[f"f_{label}_mhz"] = 20 / (stop - start) / 1e6
        gross[volts] = net + volts / 10e6 + waves.mean(time, data["i(vdetector)"], start, stop)
        figures[f"i_gross_{label}_na"] = gross[volts] * 1e9
        if label == "2v8":
            for stage in range(1, STAGES + 1):
                figures[f"stage{stage}_v"] = waves.mean(time, data[f"xpump.n{stage}"], start, stop)
    slope = (gross[2.8] - gross[2.0]) / 0.8 if {2.0, 2.8} <= gross.keys() else math.nan
    if slope < 0:
        figures["rout_mohm"] = -1e-6 / slope
        figures["voc_v"] = 2.8 + gross[2.8] / -slope
    elif not math.isnan(slope):
        figures["voc_v"] = math.nan
    return figures


def boost(folder):
    """VB from cold at the cell voltage and at 1.0 V, with a pause of PG high in each run."""
    names = ["vin", "vb", "db1", "pg", "rdy"]
    low = waves.read(folder / "boost_vdd.txt", names)
    high = waves.read(folder / "boost_1v0.txt", names)
    time, vb, vin = low["time"], low["vb"], low["vin"]
    pause = waves.crossings(time, low["pg"], 1.0, "rise")
    resume = waves.crossings(time, low["pg"], 1.0, "fall")
    if pause.size != 1 or resume.size != 1 or not resume[0] > pause[0] + 20e-6:
        raise WaveError("the run at the cell voltage has no single pause of PG high")
    figures = {"vin_v": waves.mean(time, vin, pause[0] - 20e-6, pause[0])}

    # Settled VB before the pause: the last two 10 us means agree within 10 mV
    bounds = [pause[0] - 20e-6, pause[0] - 10e-6, pause[0]]
    figures["vb_v"], _ = settled_mean(time, vb, bounds, share=0.0, floor=0.01)
    figures["vb_ratio"] = figures["vb_v"] / figures["vin_v"]

    # VB against VIN before the doubler's first edge
    edges = waves.crossings(time, low["db1"], 0.5 * vin, "rise")
    if edges.size == 0:
        raise WaveError("the doubler's phase never rose at the cell voltage")
    early = (time >= 0.2 * edges[0]) & (time <= edges[0])
    figures["vb_before_run_margin_v"] = float(np.min(vb[early] - vin[early])) if early.any() else math.nan

    # Time to ready, and VB at the end of the pause
    ready = waves.crossings(time, low["rdy"] - 0.5 * vb, 0.0, "rise")
    figures["t_ready_us"] = ready[0] * 1e6 if ready.size else math.nan
    figures["vb_after_pause_v"] = waves.value_at(time, vb, resume[0] - 0.2e-6)
    figures["vin_after_pause_v"] = waves.value_at(time, vin, resume[0] - 0.2e-6)

    # Highest VB at 1.0 V over the whole run, pumping and stopped
    figures["vb_max_v"] = float(high["vb"].max())
    figures["vin_1v0_v"] = float(high["vin"].max())
    return figures


def pump_iv_short(folder):
    """The 2.0 V and 2.8 V points of pump_iv."""
    return pump_iv(folder, SHORT_POINTS)


def cold_start_tr(folder):
    data = waves.read(folder / "waves.txt", ["vin", "vout"])
    time, vin, vout = data["time"], data["vin"], data["vout"]
    reached = waves.crossings(time, vout, 2.0, "rise")
    stop = reached[0] if reached.size else time[-1]
    early = (time >= 5e-6) & (time <= stop)
    figures = {"vin_min_v": float(vin[early].min()), "vout_end_v": float(vout[-1])}
    if reached.size:
        figures["t_2v0_us"] = reached[0] * 1e6
        figures["vin_at_2v0_v"] = waves.value_at(time, vin, reached[0])
    else:
        figures["t_2v0_us"] = math.nan
    return figures


def pg_powerup(folder):
    data = waves.read(folder / "waves.txt", ["vin", "vout", "pg", "clk"])
    time, vout, pg = data["time"], data["vout"], data["pg"]
    ramp = waves.crossings(time, vout, 0.01, "rise")
    if ramp.size == 0:
        raise WaveError("the output ramp never started")
    below = vout <= 2.0 + 1e-3
    edges = waves.crossings(time, data["clk"], 0.5 * data["vin"], "rise")
    ramp_end = waves.crossings(time, vout, 1.99, "rise")
    after = edges[edges > (ramp_end[0] if ramp_end.size else math.inf)]
    running = np.count_nonzero(edges >= ramp[0]) >= 10 and after.size >= 3
    return {"pg_max_below_2v0_v": float(pg[below].max()), "osc_running": int(running),
            "vin_v": waves.mean(time, data["vin"], ramp[0], time[-1])}


def pg_events(data):
    """PG's rising and falling crossings of half the output."""
    time = data["time"]
    return (waves.crossings(time, data["pg"], 0.5 * data["vout"], "rise"),
            waves.crossings(time, data["pg"], 0.5 * data["vout"], "fall"))


def static_trip(folder):
    """Rising trip of the replica's slow sweep: the output where its PG first passes half of it."""
    data = waves.read(folder / "static.txt", ["v(vref)", "v(pg_ref)"])
    time, output, pg = data["time"], data["vref"], data["pg_ref"]
    if not output[-1] > output[0]:
        raise WaveError("static.txt: the replica's sweep does not rise")
    rises = waves.crossings(time, pg, 0.5 * output, "rise")
    if rises.size == 0:
        raise WaveError("static.txt: the replica's PG never rises in its sweep")
    return waves.value_at(time, output, rises[0])


def running_mean(time, value, width, step=20e-9):
    """Centred running mean of value over width, on a uniform grid of step."""
    if not time[-1] - time[0] > width:
        raise WaveError(f"run of {time[-1] - time[0]:g} s is shorter than the {width:g} s window")
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, value)
    count = max(int(round(width / step)), 1)
    sums = np.cumsum(np.insert(samples, 0, 0.0))
    means = (sums[count:] - sums[:-count]) / count
    return grid[:means.size] + 0.5 * (count - 1) * step, means


def trip_delays(time, vout, rises, falls, trip):
    """Delay of each PG rise after the output first reached the static trip in that pumping phase.

    A phase runs from the fall before the rise to the fall after it. The delay is negative where
    PG rose before the output reached the trip, and a phase whose output never reached it is left out.
    """
    crossings = waves.crossings(time, vout, trip, "rise")
    delays = []
    for rise in rises:
        before, after = falls[falls < rise], falls[falls > rise]
        start = before[-1] if before.size else time[0]
        stop = after[0] if after.size else time[-1]
        inside = crossings[(crossings >= start) & (crossings <= stop)]
        if inside.size:
            delays.append(rise - inside[0])
    return np.array(delays)


def regulation(folder):
    data = waves.read(folder / "waves.txt", ["vin", "vout", "pg", "xdut.ph1", "i(vcell)"])
    time, vout = data["time"], data["vout"]
    rises, falls = pg_events(data)
    edges = clock_edges(data)
    figures = {"vin_v": waves.mean(time, data["vin"], time[0], time[-1]), "pg_rises": rises.size, "pg_falls": falls.size}
    cycled = 0
    if rises.size:
        first_rise = rises[0]
        later_falls = falls[falls > first_rise]
        if later_falls.size:
            fall = later_falls[0]
            second = rises[rises > fall]
            gated = not np.any((edges > first_rise + 10e-6) & (edges < fall))
            restarted = np.count_nonzero((edges > fall) & (edges < (second[0] if second.size else -1))) >= 2
            cycled = int(second.size > 0 and gated and restarted)
            figures["trip_v"] = waves.value_at(time, vout, first_rise)
            figures["fall_v"] = waves.value_at(time, vout, fall)
    figures["cycled"] = cycled
    figures["peak_v"] = float(vout.max()) if cycled else math.nan

    # Delay from the static trip to PG, worst over every PG rise
    # The output's mean over 2 us, about two clock periods at 1.0 V, crosses the trip; its
    # pump ripple of about 0.1 V would otherwise cross it well before the output does.
    trip = static_trip(folder)
    figures["static_trip_v"] = trip
    mean_time, mean_vout = running_mean(time, vout, 2e-6)
    delays = trip_delays(mean_time, mean_vout, rises, falls, trip)
    figures["delays_measured"] = delays.size
    figures["delay_us"] = float(delays.max()) * 1e6 if delays.size else math.nan

    # Cell current, averaged from the first PG rise to the end
    start = rises[0] if rises.size else time[0]
    figures["iin_ua"] = waves.mean(time, data["i(vcell)"], start, time[-1]) * 1e6 if time[-1] > start else math.nan
    return figures


def macro_pump(folder):
    data = waves.read(folder / "waves.txt", ["vin", "vout", "pg", "xdut.ph1"])
    time, vout, pg = data["time"], data["vout"], data["pg"]
    rises, _ = pg_events(data)
    figures = {"vin_v": waves.mean(time, data["vin"], time[0], time[-1]), "vout_end_v": float(vout[-1])}
    if not rises.size:
        figures["works"] = 0
        return figures
    trip = rises[0]
    figures["trip_v"] = waves.value_at(time, vout, trip)
    figures["t_pg_us"] = trip * 1e6
    full = np.any((time > trip) & (pg > 0.9 * vout))
    edges = clock_edges(data)
    late_edge = np.any(edges > trip + 10e-6)
    held = trip + 50e-6 <= time[-1] and waves.value_at(time, vout, trip + 50e-6) > 2.0
    figures["works"] = int(bool(full and not late_edge and held))
    return figures


def first_pg_high(time, vout, pg, start, floor=0.3):
    """Output where PG first stands above both half of it and floor after start.

    floor is the most that PG may show below 2.0 V on the detector's ramps, so charge that a fall
    leaves on PG counts once it is above that.
    """
    late = time >= start
    time, vout, pg = time[late], vout[late], pg[late]
    margin = np.minimum(pg - 0.5 * vout, pg - floor)
    if margin[0] > 0:
        return float(vout[0])
    rises = waves.crossings(time, margin, 0.0, "rise")
    return waves.value_at(time, vout, rises[0]) if rises.size else math.nan


def pg_high_at(time, vout, pg, when):
    """PG within a tenth of the output at when."""
    return waves.value_at(time, pg, when) > 0.9 * waves.value_at(time, vout, when)


def clear_edges(time, vout, pg, level=0.05):
    """Start and end of the first fast fall of the output, with PG checked high before it."""
    middles = waves.crossings(time, vout, 0.5 * float(vout.max()), "fall")
    if not middles.size:
        raise WaveError("the output never falls")
    top = float(vout[time <= middles[0]].max())
    starts = waves.crossings(time, vout, 0.95 * top, "fall")
    starts = starts[starts <= middles[0]]
    ends = waves.crossings(time, vout, level, "fall")
    ends = ends[ends > middles[0]]
    if not starts.size or not ends.size:
        raise WaveError(f"the output does not fall from its top to {level:g} V")
    if not pg_high_at(time, vout, pg, starts[-1] - 1e-6):
        raise WaveError("PG is not high before the fall")
    return starts[-1], ends[0]


def pg_clear(folder):
    data = waves.read(folder / "waves.txt", ["vout", "pg", "vout_half", "pg_half"])
    time = data["time"]
    figures = {}
    for suffix in ("", "_half"):
        vout, pg = data["vout" + suffix], data["pg" + suffix]
        start, end = clear_edges(time, vout, pg)
        figures["rise" + suffix + "_v"] = first_pg_high(time, vout, pg, end)
        figures["fall" + suffix + "_us"] = (end - start) * 1e6
    figures["rate_shift_v"] = figures["rise_v"] - figures["rise_half_v"]
    return figures


def dump_restart(folder):
    data = waves.read(folder / "waves.txt", ["vin", "vout", "pg", "xdut.ph1", "dump_gate"])
    time, vout, pg = data["time"], data["vout"], data["pg"]
    gate = data["dump_gate"]
    level = 0.5 * float(gate.max())
    ons, offs = waves.crossings(time, gate, level, "rise"), waves.crossings(time, gate, level, "fall")
    if not ons.size or not offs.size or not offs[0] > ons[0]:
        raise WaveError("the dump never switches on and off")
    load, release = ons[0], offs[0]
    rises, _ = pg_events(data)
    figures = {"pg_rises_before_dump": int(np.count_nonzero(rises < load)),
               "pg_high_at_dump": int(pg_high_at(time, vout, pg, load - 1e-6)),
               "vout_min_v": float(vout[time >= release].min())}
    if not (figures["pg_rises_before_dump"] and figures["pg_high_at_dump"]):
        raise WaveError("PG is not high in regulation when the dump starts")
    back = waves.crossings(time, vout, 2.0, "rise")
    back = back[back > release]
    if back.size:
        figures["t_2v0_us"] = (back[0] - release) * 1e6
        span = (time >= release) & (time <= back[0])
        high = span & (pg > 0.5 * vout) & (vout < 2.0)
        figures["pg_high_below_2v0_us"] = float(np.sum(np.diff(time)[high[1:]])) * 1e6
    figures["rise_v"] = first_pg_high(time, vout, pg, release)
    return figures


BENCHES = {"osc_startup": osc_startup, "pump_iv": pump_iv, "pump_iv_short": pump_iv_short, "boost": boost,
           "cold_start_tr": cold_start_tr, "pg_powerup": pg_powerup, "regulation": regulation, "macro_pump": macro_pump,
           "pg_clear": pg_clear, "dump_restart": dump_restart}


def show(value):
    return "failed" if isinstance(value, float) and math.isnan(value) else f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the run")
    arguments = parser.parse_args(argv)
    print(f"measuring {arguments.bench} in {arguments.dir}", file=sys.stderr)
    try:
        figures = BENCHES[arguments.bench](pathlib.Path(arguments.dir))
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {show(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
