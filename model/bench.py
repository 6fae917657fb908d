"""Command benches of the real-number model: cold_start and model_check"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from measure import waves
from measure.waves import WaveError
from model.fit import LOAD_RES, POINTS, FitError, UnsettledError, fit, held_points, write_parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
LOAD_CAP = 100e-12
SAMPLE_TIME = 100e-6

# A held point whose current has not settled runs again from its start for LONGER times its last span,
# at most RERUNS times in all for a fit. At fast, where the plates move in bursts, a 2.8 V point run for 480 us
# on one core took 897 s and still did not settle, so a second rerun would double the bench's time for nothing.
LONGER = 2
RERUNS = 1

# The four held points and the cold run don't depend on each other, so they run side by side, each in one
# single-threaded ngspice in a folder of its own. The bench's time is then that of its longest run: at a seventh
# of the clock rate, as in the planted ring fault, the 2.8 V point alone is 1.1 ms of the blocks.
SIDE_BY_SIDE = 5


class BenchError(RuntimeError):
    """A simulation that failed or left no result."""


def compose(body, folder, header, netlist, parameters=None):
    """Deck in folder from a bench deck, with signoff's header and netlist in place of the project's cells.

    parameters, a dict, go in as one .param line after the netlist.
    """
    lines = [body.read_text().splitlines()[0], f".include {header}", f".include {netlist}"]
    if parameters:
        lines.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()))
    for line in body.read_text().splitlines()[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        included = (body.parent / match.group(1)).resolve()

        # Take the top level's own lines, and the leaf cells from the netlist
        if included == ROOT / "spice" / "kindle.sp":
            lines += [top for top in included.read_text().splitlines() if not top.lower().startswith(".include")]
        else:
            lines.append(f".include {included}")
    deck = folder / body.name
    deck.write_text("\n".join(lines) + "\n")
    return deck


def ngspice(deck, outputs):
    """Run one ngspice deck in its folder; every output file must be written by this run."""
    folder = deck.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / f"{deck.stem}.log"
    started = time.monotonic()
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - started
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice on {deck.name} exited {result.returncode}: {' | '.join(errors[:3]) or 'see ' + log.name}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise BenchError(f"ngspice on {deck.name} wrote no {', '.join(missing)}")
    print(f"{deck.name}: ngspice took {elapsed:.0f} s", file=sys.stderr)
    return elapsed


def run_model(parameters, folder, load_cap=LOAD_CAP, load_res=LOAD_RES, bound=None):
    """Cold start of the model with the fitted parameters into the load, in Icarus Verilog."""
    include = folder / "kindle_params.svh"
    write_parameters(dict(parameters, LOAD_CAP=load_cap, LOAD_RES=load_res), include)

    # Lengthen the testbench's bound for a large load
    if bound is not None:
        include.write_text(include.read_text() + f"defparam BOUND = {bound:.9g};\n")
    binary = folder / "cold_start_tb.vvp"
    sources = [ROOT / "model" / "cold_start_tb.sv", ROOT / "model" / "kindle_model.sv"]
    for command in (["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *map(str, sources)], ["vvp", "-n", str(binary)]):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        (folder / "model.log").open("a").write(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"{command[0]} exited {result.returncode}: {result.stderr.strip()[:300]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("not reached"):
            print(f"model: {line}", file=sys.stderr)
    if "vout_sample_v" not in figures:
        raise BenchError("the model printed no output sample")
    return figures


def fit_blocks(folder, environment, run=None):
    """Oscillator and pump block runs at this corner, then the fit.

    A short run at 0 V times the clock and sizes the held points' runs; the held points and the cold run then
    run side by side. A held point that has not settled runs again for longer before the fit.
    """
    run = run or ngspice
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    started = time.monotonic()
    deck = compose(ROOT / "benches" / "model_fit_timing.sp", folder, header, netlist)
    run(deck, [])
    short_span, long_span = held_spans(folder / f"{deck.stem}.log")
    jobs = []
    for label, volts in POINTS.items():
        span = short_span if volts == 0 else long_span
        jobs.append((compose(ROOT / "benches" / "model_fit_point.sp", job_folder(folder, f"held_{label}"), header,
                             netlist, {"point_volts": volts, "point_span": span}), "iv_point.txt", f"iv_{label}.txt"))
    jobs.append((compose(ROOT / "benches" / "model_fit_cold.sp", job_folder(folder, "cold_run"), header, netlist),
                 "cold.txt", "cold.txt"))
    side_by_side(jobs, folder, run)
    reruns, _ = settle_points(folder, header, netlist, run)
    parameters, figures = fit(folder, float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"]))
    figures["reruns"] = reruns
    figures["wall_blocks_s"] = time.monotonic() - started
    return parameters, figures


def job_folder(folder, name):
    """An empty folder for one run of the bench."""
    path = folder / name
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir()
    return path


def held_spans(log):
    """The held points' spans in s that model_fit_timing.sp printed: 0 V, then the points above it."""
    text = log.read_text(errors="replace") if log.is_file() else ""
    spans = []
    for name in ("short_span_s", "long_span_s"):
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        try:
            value = float(match.group(1)) if match else math.nan
        except ValueError:
            value = math.nan
        if not 0 < value < 1e-2:
            raise BenchError(f"{log.name} gave no {name} (the clock may not have run in its 100 us)")
        spans.append(value)
    return tuple(spans)


def side_by_side(jobs, folder, run):
    """Run each (deck, output, name) at once, up to SIDE_BY_SIDE together, and move each output into folder as name.

    Every run ends before the first failure, if any, is raised.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=SIDE_BY_SIDE) as pool:
        futures = [pool.submit(run, deck, [output]) for deck, output, _ in jobs]
        concurrent.futures.wait(futures)
    for future in futures:
        future.result()
    for deck, output, name in jobs:
        (deck.parent / output).replace(folder / name)


def settle_points(folder, header, netlist, run=None):
    """Run each held point that has not settled again for longer, until all settle: reruns and their wall time.

    A point that is still unsettled after RERUNS reruns in all fails the fit. Each rerun starts the point
    afresh from the settled profile and replaces its data file; the shorter
    run's file is kept beside it as iv_LABEL.SPANus.txt.
    """
    run = run or ngspice
    reruns, elapsed = 0, 0.0
    while True:
        try:
            held_points(folder)
            return reruns, elapsed
        except UnsettledError as error:
            if reruns == RERUNS:
                raise FitError(f"{error} after {reruns} longer runs") from None
            reruns += 1
            span = LONGER * error.span
            print(f"held point {error.label} not settled in {error.span * 1e6:.0f} us; run {reruns} of at most {RERUNS} "
                  f"again for {span * 1e6:.0f} us", file=sys.stderr)
            deck = compose(ROOT / "benches" / "model_fit_point.sp", folder, header, netlist,
                           {"point_volts": error.volts, "point_span": span})
            elapsed += run(deck, ["iv_point.txt"])
            data = folder / f"iv_{error.label}.txt"
            data.rename(folder / f"iv_{error.label}.{error.span * 1e6:.0f}us.txt")
            (folder / "iv_point.txt").rename(data)


def cold_start(folder, environment):
    parameters, figures = fit_blocks(folder, environment)
    result = run_model(parameters, folder)
    if "t_2v0_us" in result:
        figures["t_2v0_us"] = result["t_2v0_us"]
    return figures


def model_check(folder, environment):
    """Model against the whole macro on transistors, both lit at time 0 from every node at 0 V."""
    parameters, figures = fit_blocks(folder, environment)
    deck = compose(ROOT / "benches" / "model_check.sp", folder, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    figures["wall_macro_s"] = ngspice(deck, ["macro.txt"])
    try:
        data = waves.read(folder / "macro.txt", ["vin", "vout"])
        if data["time"][-1] < SAMPLE_TIME:
            raise BenchError(f"the macro's run ends at {data['time'][-1] * 1e6:.1f} us, before the sample")
        transistors = waves.value_at(data["time"], data["vout"], SAMPLE_TIME)
    except WaveError as error:
        raise BenchError(str(error)) from None
    model = run_model(parameters, folder)["vout_sample_v"]
    figures["vout_100us_tr_v"] = transistors
    figures["vout_100us_model_v"] = model
    figures["v100_error_pct"] = error_pct(model, transistors)
    return figures


def error_pct(model, transistors):
    """Size of the model's error on the output, in percent of the transistors' output."""
    if not transistors > 0.1:
        raise BenchError(f"the macro's output is {transistors:.3f} V at {SAMPLE_TIME * 1e6:.0f} us, too low to compare")
    return abs(model - transistors) / transistors * 100


BENCHES = {"cold_start": cold_start, "model_check": model_check}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    environment = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP") if name not in environment]
    if missing:
        print(f"error: {', '.join(missing)} not set; run this bench through signoff", file=sys.stderr)
        return 2
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    print(f"{arguments.bench} at {environment.get('SIGNOFF_CORNER', '?')} in {folder}", file=sys.stderr)
    started = time.monotonic()
    try:
        figures = BENCHES[arguments.bench](folder, environment)
    except (FitError, BenchError) as error:
        print(f"error: {arguments.bench} failed: {error}", file=sys.stderr)
        return 1
    figures["wall_s"] = time.monotonic() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0 if "t_2v0_us" in figures or arguments.bench == "model_check" else 1


if __name__ == "__main__":
    sys.exit(main())
