"""Tests of the model's fit and its benches on signals with known answers"""

import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from model import bench, fit
from model.fit import FitError

STEP = 10e-9
VOC, RESISTANCE = 3.0, 1.5e6
VIN_LOADED, OVERHEAD_LEFT = 0.40, 26e-6
DETECTOR_RES = 200e6
STAGE = 60e-12
START, READY, RISE, PEAK = 5.25e-6, 8.2e-6, 1e-6, 0.35


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12g}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def square(time, delay, frequency=1e6):
    return (np.sin(2 * np.pi * frequency * (time - delay)) > 0).astype(float)


def gross(volts):
    return (VOC - volts) / RESISTANCE


def write_point(folder, label, volts, drift=0.0, length=80e-6):
    """A held point whose pump current is the line's, with drift amps per second added."""
    time = np.arange(0, length, STEP)
    current = gross(volts) + drift * time
    cell = fit.cell_current(VIN_LOADED, 0.5, 27.0) if volts == 1.0 else 30e-6
    write(folder / f"iv_{label}.txt", {
        "time": time, "v(vin)": np.full_like(time, VIN_LOADED), "v(vb)": np.full_like(time, 0.7),
        "v(ph1)": VIN_LOADED * square(time, 0.0),
        "i(vhold)": current - volts / fit.LOAD_RES - volts / DETECTOR_RES,
        "i(vdetector)": np.full_like(time, volts / DETECTOR_RES if volts else 0.0), "i(vcell)": np.full_like(time, cell)})


def write_cold(folder, stage=STAGE):
    """From cold: a glitch on the clock, a regular clock from START, VB rising, plates moving from READY."""
    time = np.arange(0, 600e-6, STEP)
    vin = np.full_like(time, VIN_LOADED)
    clock = np.where(time >= 5e-6, square(time, 0.25e-6), 0.0)
    clock[(time > 1.0e-6) & (time < 1.2e-6)] = 1.0
    ph1 = np.where(time >= READY, square(time, 0.5e-6), 1.0)
    boost = np.where(time >= START, PEAK * (1 - np.exp(-(time - START) / RISE)), 0.0)
    limit = gross(1.0)
    parameters = {"OPEN_CIRCUIT": VOC, "resistance": RESISTANCE, "cell_limit": limit}
    vout = np.zeros_like(time)
    for index in range(1, time.size):
        previous = vout[index - 1]
        current = fit.pump_current(previous, parameters) if time[index] >= READY else 0.0
        net = current - previous / fit.LOAD_RES - previous / DETECTOR_RES
        vout[index] = previous + net * STEP / (stage + fit.FIT_CAP)
    write(folder / "cold.txt", {"time": time, "v(vin)": vin, "v(vb)": vin + boost, "v(clk)": clock * vin,
                                "v(ph1)": ph1 * vin, "v(vout)": vout})


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    for label, volts in fit.POINTS.items():
        write_point(folder, label, volts)
    write_cold(folder)
    return folder


def test_line_known_answer():
    volts = np.array([0.0, 1.0, 2.0, 2.8])
    voc, resistance, residual = fit.line(volts, gross(volts))
    assert voc == pytest.approx(VOC, rel=1e-9)
    assert resistance == pytest.approx(RESISTANCE, rel=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-15)


def test_line_residual():
    volts = np.array([0.0, 1.0, 2.0, 2.8])
    currents = gross(volts) + np.array([1, -1, 1, -1]) * 100e-9
    _, _, residual = fit.line(volts, currents)
    assert 50e-9 < residual <= 100e-9


def test_line_rising_current_fails():
    volts = np.array([0.0, 1.0, 2.0, 2.8])
    with pytest.raises(FitError):
        fit.line(volts, -gross(volts))


def test_line_too_few_points_fails():
    with pytest.raises(FitError):
        fit.line([0.0, 2.8], [1e-6, 0.5e-6])


def test_cell_current_ends():
    assert fit.cell_current(0.5, 0.5, 27.0) == pytest.approx(0.0, abs=1e-9)
    assert fit.cell_current(0.0, 0.5, 27.0) == pytest.approx(50e-6, rel=0.01)
    hot, cold = fit.cell_current(0.40, 0.5, 70.0), fit.cell_current(0.40, 0.5, 0.0)
    assert 30e-6 < hot < cold < 50e-6


def test_regular_start_skips_glitch():
    edges = np.array([1.1, 6.2, 7.5, 8.6, 9.8, 11.1, 12.5, 13.9, 15.3, 16.7, 18.1, 19.5]) * 1e-6
    assert fit.regular_start(edges) == pytest.approx(6.2e-6)


def test_regular_start_few_edges_fails():
    with pytest.raises(FitError):
        fit.regular_start(np.array([1e-6, 2e-6, 3e-6]))


def test_pump_point_known_answer(runs):
    point = fit.pump_point(runs / "iv_2v0.txt", 2.0)
    assert point["gross"] == pytest.approx(gross(2.0), rel=1e-4)
    assert point["frequency"] == pytest.approx(1e6, rel=1e-3)


def test_pump_point_unsettled_fails(tmp_path):
    write_point(tmp_path, "2v0", 2.0, drift=0.02)
    with pytest.raises(fit.UnsettledError, match="not settled") as caught:
        fit.pump_point(tmp_path / "iv_2v0.txt", 2.0)
    assert (caught.value.label, caught.value.volts) == ("2v0", 2.0)
    assert caught.value.span == pytest.approx(80e-6, abs=2 * STEP)


def fake_point_run(drift):
    """Stand-in for ngspice on model_fit_point.sp: writes the held point of the deck's .param line, and logs it."""
    calls = []

    def run(deck, outputs):
        assert outputs == ["iv_point.txt"]
        line = next(line for line in deck.read_text().splitlines() if line.startswith(".param "))
        values = dict(item.split("=") for item in line.split()[1:])
        volts, span = float(values["point_volts"]), float(values["point_span"])
        calls.append(span)
        write_point(deck.parent, "point", volts, drift=drift, length=span)
        return 1.0
    return run, calls


def test_settle_points_reruns_unsettled_point_longer(tmp_path):
    for label, volts in fit.POINTS.items():
        write_point(tmp_path, label, volts, drift=0.02 if label == "0v0" else 0.0)
    run, calls = fake_point_run(drift=0.0)
    reruns, elapsed = bench.settle_points(tmp_path, "/header.spice", "/cells.spice", run=run)
    assert (reruns, elapsed) == (1, 1.0)
    assert calls == [pytest.approx(bench.LONGER * 80e-6, rel=1e-3)]
    assert fit.pump_point(tmp_path / "iv_0v0.txt", 0.0)["span"] == pytest.approx(bench.LONGER * 80e-6, rel=1e-3)
    assert (tmp_path / "iv_0v0.80us.txt").is_file()
    assert not (tmp_path / "iv_point.txt").exists()


def test_settle_points_fails_after_its_reruns(tmp_path):
    for label, volts in fit.POINTS.items():
        write_point(tmp_path, label, volts, drift=0.02 if label == "1v0" else 0.0)
    run, calls = fake_point_run(drift=0.02)
    with pytest.raises(FitError, match=f"iv_1v0.txt.*after {bench.RERUNS} longer runs"):
        bench.settle_points(tmp_path, "/header.spice", "/cells.spice", run=run)
    assert len(calls) == bench.RERUNS
    assert calls[-1] == pytest.approx(bench.LONGER ** bench.RERUNS * 80e-6, rel=1e-3)


def fake_block_run(spans_text, drift_label=None):
    """Stand-in for ngspice on the fit's decks: logs the spans for the timing deck, writes each point and the cold run."""
    calls = []

    def run(deck, outputs):
        calls.append((deck.parent.name, deck.name))
        if deck.name == "model_fit_timing.sp":
            (deck.parent / "model_fit_timing.log").write_text(spans_text)
        elif deck.name == "model_fit_cold.sp":
            write_cold(deck.parent)
        else:
            line = next(line for line in deck.read_text().splitlines() if line.startswith(".param "))
            values = dict(item.split("=") for item in line.split()[1:])
            volts, span = float(values["point_volts"]), float(values["point_span"])
            label = next(label for label, value in fit.POINTS.items() if value == volts)
            write_point(deck.parent, "point", volts, drift=0.02 if label == drift_label and span < 150e-6 else 0.0,
                        length=span)
        return 1.0
    return run, calls


def test_fit_blocks_runs_points_in_their_own_folders(tmp_path):
    environment = {"SIGNOFF_HEADER": "/header.spice", "SIGNOFF_NETLIST": "/cells.spice", "SIGNOFF_VDD": "0.5",
                   "SIGNOFF_TEMP": "27"}
    run, calls = fake_block_run("short_span_s = 8e-05\nlong_span_s = 1e-04\n", drift_label="1v0")
    parameters, figures = bench.fit_blocks(tmp_path, environment, run=run)
    assert calls[0] == (tmp_path.name, "model_fit_timing.sp")
    assert sorted(calls[1:6]) == sorted([(f"held_{label}", "model_fit_point.sp") for label in fit.POINTS]
                                        + [("cold_run", "model_fit_cold.sp")])
    # The 1.0 V point drifts in its 100 us run and settles in its 200 us rerun in the bench's own folder
    assert calls[6:] == [(tmp_path.name, "model_fit_point.sp")]
    assert figures["reruns"] == 1
    assert figures["span_0v0_us"] == pytest.approx(80, rel=1e-3)
    assert figures["span_1v0_us"] == pytest.approx(200, rel=1e-3)
    assert parameters["OPEN_CIRCUIT"] == pytest.approx(VOC, rel=0.02)
    assert (tmp_path / "iv_1v0.100us.txt").is_file() and (tmp_path / "cold.txt").is_file()


@pytest.mark.parametrize("text", ["", "short_span_s = 6e-05\n", "short_span_s = 6e-05\nlong_span_s = nan\n",
                                  "short_span_s = 6e-05\nlong_span_s = garbled\n"])
def test_held_spans_missing_or_garbled_fail(tmp_path, text):
    (tmp_path / "model_fit_timing.log").write_text(text)
    with pytest.raises(bench.BenchError, match="gave no"):
        bench.held_spans(tmp_path / "model_fit_timing.log")


def test_side_by_side_runs_every_job_before_it_fails(tmp_path):
    done = []

    def run(deck, outputs):
        if deck.parent.name == "a":
            raise bench.BenchError("a failed")
        (deck.parent / outputs[0]).write_text("x")
        done.append(deck.parent.name)
        return 1.0
    jobs = []
    for name in ("a", "b", "c"):
        (tmp_path / name).mkdir()
        jobs.append((tmp_path / name / "deck.sp", "out.txt", f"{name}.txt"))
    with pytest.raises(bench.BenchError, match="a failed"):
        bench.side_by_side(jobs, tmp_path, run)
    assert sorted(done) == ["b", "c"]


def test_pump_point_missing_and_garbled_fail(tmp_path):
    with pytest.raises(FitError):
        fit.pump_point(tmp_path / "iv_2v0.txt", 2.0)
    (tmp_path / "iv_2v0.txt").write_text("time v(vin)\n0 0.4\n1e-6 nonsense\n2e-6 0.4\n")
    with pytest.raises(FitError):
        fit.pump_point(tmp_path / "iv_2v0.txt", 2.0)


def test_fit_known_answer(runs):
    parameters, figures = fit.fit(runs, 0.5, 27.0)
    assert figures["voc_v"] == pytest.approx(VOC, rel=1e-3)
    assert figures["rout_mohm"] == pytest.approx(RESISTANCE / 1e6, rel=1e-3)
    assert figures["f_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert parameters["PUMP_CAP"] == pytest.approx(12 / (1e6 * RESISTANCE), rel=1e-3)
    assert parameters["STAGE_CHARGE_CAP"] == pytest.approx(STAGE, rel=0.01)
    assert parameters["START_DELAY"] == pytest.approx(START, abs=20e-9)
    assert parameters["VB_RISE"] == pytest.approx(RISE, rel=0.02)
    assert parameters["DETECTOR_RES"] == pytest.approx(DETECTOR_RES, rel=1e-3)
    assert figures["cell_limit_na"] == pytest.approx(gross(1.0) * 1e9, rel=1e-3)
    net = gross(2.8) - 2.8 / fit.LOAD_RES - 2.8 / DETECTOR_RES
    assert figures["i_net_2v8_na"] == pytest.approx(net * 1e9, rel=1e-3)
    assert figures["i_gross_2v8_na"] - figures["i_net_2v8_na"] > 280


def test_fit_tells_stage_charge_apart(tmp_path):
    for label, volts in fit.POINTS.items():
        write_point(tmp_path, label, volts)
    write_cold(tmp_path, stage=2 * STAGE)
    parameters, _ = fit.fit(tmp_path, 0.5, 27.0)
    assert parameters["STAGE_CHARGE_CAP"] == pytest.approx(2 * STAGE, rel=0.01)


def test_fit_missing_point_fails(runs, tmp_path):
    for name in ("cold.txt", "iv_0v0.txt", "iv_1v0.txt", "iv_2v0.txt"):
        shutil.copy(runs / name, tmp_path / name)
    with pytest.raises(FitError, match="iv_2v8"):
        fit.fit(tmp_path, 0.5, 27.0)


def test_fit_main_exits_nonzero(tmp_path):
    assert fit.main([str(tmp_path), "--voc", "0.5", "--temp", "27"]) == 1


def test_error_pct_both_orders():
    assert bench.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert bench.error_pct(0.9, 1.0) == pytest.approx(10.0)
    assert bench.error_pct(1.0, 1.1) == pytest.approx(100 / 11)
    with pytest.raises(bench.BenchError):
        bench.error_pct(1.0, 0.0)


def test_compose_puts_parameters_after_netlist(tmp_path):
    deck = bench.compose(bench.ROOT / "benches" / "model_fit_point.sp", tmp_path, "/header.spice", "/cells.spice",
                         {"point_volts": 1.0, "point_span": 320e-6})
    assert deck.read_text().splitlines()[1:4] == [".include /header.spice", ".include /cells.spice",
                                                   ".param point_volts=1 point_span=0.00032"]


def test_compose_takes_cells_from_netlist(tmp_path):
    deck = bench.compose(bench.ROOT / "benches" / "model_check.sp", tmp_path, "/header.spice", "/cells.spice")
    text = deck.read_text().splitlines()
    assert text[1:3] == [".include /header.spice", ".include /cells.spice"]
    assert not any("kindle_osc.sp" in line or "kindle_pump.sp" in line for line in text)
    assert any(line.startswith(".subckt kindle ") for line in text)
    assert f".include {bench.ROOT / 'benches' / 'pv_cell.sp'}" in text


def test_model_matches_its_equations(tmp_path):
    """The SystemVerilog model's time to 2.0 V against the same equations integrated here."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    parameters = {"FREQUENCY": 1e6, "PUMP_CAP": 12 / (1e6 * RESISTANCE), "OPEN_CIRCUIT": VOC, "CELL_VOC": 0.5,
                  "TEMPERATURE": 27.0, "VIN_LOADED": VIN_LOADED, "OVERHEAD": 10e-6, "START_DELAY": START,
                  "VB_BOOST": PEAK, "VB_RISE": RISE, "READY_MARGIN": 0.25, "DETECTOR_RES": DETECTOR_RES,
                  "STAGE_CHARGE_CAP": STAGE}
    result = bench.run_model(parameters, tmp_path)

    # Integrate the same output equation from the moment the model pumps
    ready = START + RISE * math.log(PEAK / (PEAK - 0.25))
    pumping = max(ready, START + 1e-6)
    limit = (fit.cell_current(VIN_LOADED, 0.5, 27.0) - 10e-6) / 13
    volts = np.linspace(0.0, 2.0, 4001)
    net = np.minimum((VOC - volts) / RESISTANCE, limit) - volts / bench.LOAD_RES - volts / DETECTOR_RES
    charge = (STAGE + bench.LOAD_CAP) * np.sum(0.5 * (1 / net[1:] + 1 / net[:-1]) * np.diff(volts))
    assert result["t_2v0_us"] == pytest.approx((pumping + charge) * 1e6, rel=0.005)


def test_plates_ignore_dip_before_slow_clock():
    time = np.arange(0, 200e-6, STEP)
    vin = np.full_like(time, VIN_LOADED)
    clock = np.where(time >= 6e-6, square(time, 6e-6, 1e5), 0.0)
    plate = np.where(time >= 16e-6, 1 - square(time, 16e-6, 1e5), 1.0)
    plate[(time > 2.0e-6) & (time < 2.8e-6)] = 0.0
    start, ready = fit.clock_and_plates(time, vin, clock * vin, plate * vin)
    assert start == pytest.approx(6e-6, abs=2 * STEP)
    assert ready == pytest.approx(16e-6, abs=2 * STEP)
