"""Tests of the bench figures on waveforms with known answers"""

import math

import numpy as np
import pytest

from measure import post
from measure.waves import WaveError

STEP = 5e-9


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def clock(time, running, vin, frequency=1e6):
    """A phase at VIN level that toggles only where running is true."""
    square = (np.sin(2 * np.pi * frequency * time) > 0).astype(float)
    return np.where(running, square, 0.0) * vin


def regulation_waves(time, restart=True, gate=True):
    """Output pumped from 2.0 to 2.45 V, drooping to 2.1 V, pumped again; PG follows the trips."""
    vout = np.empty_like(time)
    pg = np.zeros_like(time)
    running = np.ones_like(time, dtype=bool)
    for index, now in enumerate(time):
        if now < 100e-6:
            vout[index] = 2.0 + 0.45 * now / 100e-6
        elif now < 300e-6:
            vout[index] = 2.45 - 0.35 * (now - 100e-6) / 200e-6
            pg[index] = vout[index]
            running[index] = not gate
        elif restart and now < 400e-6:
            vout[index] = 2.1 + 0.35 * (now - 300e-6) / 100e-6
        elif restart:
            vout[index] = 2.45 - 0.1 * (now - 400e-6) / 600e-6
            pg[index] = vout[index]
            running[index] = not gate
        else:
            vout[index] = 2.1 * math.exp(-(now - 300e-6) / 200e-6)
            running[index] = False
    return vout, pg, running


def write_regulation(path, time, vout, pg, running, trip=2.40, cell=30e-6):
    """A regulation run's waves and the replica's upward sweep with its PG rising at trip."""
    write(path / "waves.txt", {"time": time, "v(vin)": np.full_like(time, 1.0), "v(vout)": vout, "v(pg)": pg,
                               "v(xdut.ph1)": clock(time, running, 1.0), "i(vcell)": np.full_like(time, cell)})
    write_sweep(path, lambda sweep: np.where(sweep > trip, sweep, 0.0))


def write_sweep(path, pg):
    """The replica's sweep from 1.95 V to 2.85 V in 0.18 s, with its PG given as a function of the output."""
    time = np.linspace(0, 0.18, 9001)
    sweep = 1.95 + 5.0 * time
    write(path / "static.txt", {"time": time, "v(vref)": sweep, "v(pg_ref)": pg(sweep)})


def test_regulation_cycle_gives_its_peak_and_trips(tmp_path):
    time = np.arange(0, 1e-3, 50e-9)
    vout, pg, running = regulation_waves(time)
    write_regulation(tmp_path, time, vout, pg, running)
    figures = post.regulation(tmp_path)
    assert figures["cycled"] == 1
    assert figures["peak_v"] == pytest.approx(2.45, abs=2e-3)
    assert figures["trip_v"] == pytest.approx(2.45, abs=2e-3)
    assert figures["fall_v"] == pytest.approx(2.1, abs=2e-3)


def test_regulation_that_never_restarts_fails_its_peak(tmp_path):
    time = np.arange(0, 1e-3, 50e-9)
    vout, pg, running = regulation_waves(time, restart=False)
    write_regulation(tmp_path, time, vout, pg, running)
    figures = post.regulation(tmp_path)
    assert figures["cycled"] == 0
    assert math.isnan(figures["peak_v"])


def test_regulation_with_a_clock_that_never_stops_is_not_a_cycle(tmp_path):
    time = np.arange(0, 1e-3, 50e-9)
    vout, pg, running = regulation_waves(time, gate=False)
    write_regulation(tmp_path, time, vout, pg, running)
    assert post.regulation(tmp_path)["cycled"] == 0


def macro_waves(time, late_clock=False, pg_level=1.0):
    trip = 200e-6
    vout = np.where(time < trip, 1.8 + 0.65 * time / trip, 2.45 - 1e-4 * (time - trip) / 1e-6 * 1e-3)
    pg = np.where(time < trip + 0.2e-6, 0.0, pg_level * vout)
    running = time < trip + 1e-6
    if late_clock:
        running = running | (time > trip + 20e-6)
    return {"time": time, "v(vin)": np.full_like(time, 0.45), "v(vout)": vout, "v(pg)": pg,
            "v(xdut.ph1)": clock(time, running, 0.45)}


def test_macro_pump_that_gates_its_clock_works(tmp_path):
    time = np.arange(0, 400e-6, 20e-9)
    write(tmp_path / "waves.txt", macro_waves(time))
    figures = post.macro_pump(tmp_path)
    assert figures["works"] == 1
    assert figures["trip_v"] == pytest.approx(2.45, abs=3e-3)
    assert figures["t_pg_us"] == pytest.approx(200.2, abs=0.1)


def test_macro_pump_with_a_late_clock_edge_fails(tmp_path):
    time = np.arange(0, 400e-6, 20e-9)
    write(tmp_path / "waves.txt", macro_waves(time, late_clock=True))
    assert post.macro_pump(tmp_path)["works"] == 0


def test_macro_pump_with_a_weak_pg_fails(tmp_path):
    time = np.arange(0, 400e-6, 20e-9)
    write(tmp_path / "waves.txt", macro_waves(time, pg_level=0.7))
    assert post.macro_pump(tmp_path)["works"] == 0


def test_macro_pump_ending_too_soon_after_pg_fails(tmp_path):
    time = np.arange(0, 230e-6, 20e-9)
    write(tmp_path / "waves.txt", macro_waves(time))
    assert post.macro_pump(tmp_path)["works"] == 0


def test_osc_startup_counts_edges_after_the_ramp(tmp_path):
    time = np.arange(0, 200e-6, 10e-9)
    vin = np.minimum(time / 100e-6, 1.0) * 0.5
    running = time > 40e-6
    ph1 = clock(time, running, vin)
    ph2 = clock(time + 0.5e-6, running, vin)
    write(tmp_path / "waves.txt", {"time": time, "v(vin)": vin, "v(xdut.ph1)": ph1, "v(xdut.ph2)": ph2, "v(vout)": 0 * time})
    figures = post.osc_startup(tmp_path)
    assert figures["started"] == 1
    assert figures["f_mhz"] == pytest.approx(1.0, rel=0.01)
    assert figures["t_start_us"] == pytest.approx(40.0, abs=1.0)


def test_osc_startup_with_one_dead_phase_does_not_start(tmp_path):
    time = np.arange(0, 200e-6, 10e-9)
    vin = np.minimum(time / 100e-6, 1.0) * 0.5
    ph1 = clock(time, time > 40e-6, vin)
    write(tmp_path / "waves.txt", {"time": time, "v(vin)": vin, "v(xdut.ph1)": ph1, "v(xdut.ph2)": 0 * time, "v(vout)": 0 * time})
    assert post.osc_startup(tmp_path)["started"] == 0


def test_cold_start_time_and_lowest_input(tmp_path):
    time = np.arange(0, 500e-6, 100e-9)
    vin = 0.45 - 0.05 * np.exp(-time / 50e-6)
    write(tmp_path / "waves.txt", {"time": time, "v(vin)": vin, "v(vout)": 2.5 * time / 400e-6, "v(pg)": 0 * time})
    figures = post.cold_start_tr(tmp_path)
    assert figures["t_2v0_us"] == pytest.approx(320.0, abs=0.2)
    assert figures["vin_min_v"] == pytest.approx(0.45 - 0.05 * math.exp(-0.1), abs=1e-3)


def test_cold_start_that_never_arrives_is_missing(tmp_path):
    time = np.arange(0, 500e-6, 100e-9)
    write(tmp_path / "waves.txt", {"time": time, "v(vin)": 0 * time + 0.45, "v(vout)": 1.5 * time / 500e-6, "v(pg)": 0 * time})
    assert math.isnan(post.cold_start_tr(tmp_path)["t_2v0_us"])


def test_pump_iv_current_sign_and_size(tmp_path):
    time = np.arange(0, 160e-6, 10e-9)
    for label, volts in post.POINTS.items():
        net = (3.2 - volts) / 0.75e6 - volts / 10e6 - 20e-9
        columns = {"time": time, "v(vin)": 0 * time + 0.45, "v(vb)": 0 * time + 0.8, "v(ph1)": clock(time, True, 0.45),
                   "i(vhold)": net + 1e-6 * np.sin(2 * np.pi * 1e6 * time), "i(vdetector)": 0 * time + 20e-9,
                   "i(vcell)": 0 * time + 30e-6}
        if label == "2v8":
            columns |= {f"v(xpump.n{stage})": 0 * time + 0.45 + stage * 0.2 for stage in range(1, 13)}
        write(tmp_path / f"iv_{label}.txt", columns)
    figures = post.pump_iv(tmp_path)
    assert figures["i_net_2v8_na"] == pytest.approx((0.4 / 0.75e6 - 0.28e-6 - 20e-9) * 1e9, abs=1.0)
    assert figures["i_net_0v0_na"] == pytest.approx(3.2 / 0.75e6 * 1e9 - 20, abs=2.0)
    assert figures["voc_v"] == pytest.approx(3.2, abs=0.01)
    assert figures["rout_mohm"] == pytest.approx(0.75, rel=0.01)
    assert figures["stage12_v"] == pytest.approx(2.85)
    assert figures["f_2v8_mhz"] == pytest.approx(1.0, rel=0.01)
    assert figures["vb_2v8_v"] == pytest.approx(0.8)
    assert figures["i_cell_2v8_ua"] == pytest.approx(30.0)


def test_pump_iv_without_a_point_cannot_run(tmp_path):
    with pytest.raises(WaveError):
        post.pump_iv(tmp_path)


def test_post_command_fails_on_a_missing_run(tmp_path, capsys):
    assert post.main(["regulation", "--dir", str(tmp_path)]) == 1


def test_post_command_prints_failed_figures(tmp_path, capsys):
    time = np.arange(0, 1e-3, 50e-9)
    vout, pg, running = regulation_waves(time, restart=False)
    write_regulation(tmp_path, time, vout, pg, running)
    assert post.main(["regulation", "--dir", str(tmp_path)]) == 0
    assert "peak_v = failed" in capsys.readouterr().out


def test_pump_iv_with_a_dead_clock_leaves_its_currents_unmeasured(tmp_path):
    time = np.arange(0, 160e-6, 10e-9)
    for label in post.POINTS:
        columns = {"time": time, "v(vin)": 0 * time + 0.34, "v(vb)": 0 * time + 0.3, "v(ph1)": 0 * time + 0.3, "i(vhold)": 0 * time - 1e-7,
                   "i(vdetector)": 0 * time, "i(vcell)": 0 * time + 50e-6}
        if label == "2v8":
            columns |= {f"v(xpump.n{stage})": 0 * time for stage in range(1, 13)}
        write(tmp_path / f"iv_{label}.txt", columns)
    figures = post.pump_iv(tmp_path)
    assert math.isnan(figures["i_net_2v0_na"]) and math.isnan(figures["i_net_2v8_na"])
    assert figures["clock_edges_2v8"] == 0
    assert figures["vin_2v8_v"] == pytest.approx(0.34)


def pump_iv_points(tmp_path, drift):
    """Every point at a steady 300 nA, the 2.8 V point's current drifting by drift amperes a microsecond."""
    time = np.arange(0, 160e-6, 10e-9)
    for label in post.POINTS:
        net = 300e-9 + (drift * time / 1e-6 if label == "2v8" else 0.0)
        columns = {"time": time, "v(vin)": 0 * time + 0.45, "v(vb)": 0 * time + 0.8, "v(ph1)": clock(time, True, 0.45),
                   "i(vhold)": net + 1e-6 * np.sin(2 * np.pi * 1e6 * time), "i(vdetector)": 0 * time,
                   "i(vcell)": 0 * time + 30e-6}
        if label == "2v8":
            columns |= {f"v(xpump.n{stage})": 0 * time + stage * 0.2 for stage in range(1, 13)}
        write(tmp_path / f"iv_{label}.txt", columns)
    return post.pump_iv(tmp_path)


def test_pump_iv_current_still_rising_is_a_failed_measurement(tmp_path):
    figures = pump_iv_points(tmp_path, 3e-9)
    assert math.isnan(figures["i_net_2v8_na"])
    assert figures["i_net_2v0_na"] == pytest.approx(300.0, abs=1.0)


def test_pump_iv_current_falling_is_a_failed_measurement_too(tmp_path):
    assert math.isnan(pump_iv_points(tmp_path, -1e-9)["i_net_2v8_na"])


def test_pump_iv_small_drift_within_ten_nanoamperes_is_settled(tmp_path):
    figures = pump_iv_points(tmp_path, 0.2e-9)
    assert figures["i_net_2v8_na"] == pytest.approx(300.0 + 0.2 * 150, abs=1.5)


def boost_waves(tmp_path, vb_late=0.8, droop=0.0, limit=1.9, ready_at=30e-6):
    """VB rising from VIN to vb_late at 0.5 V, a pause of PG high from 100 to 300 us, and a 1.0 V run."""
    time = np.arange(0, 300e-6, 20e-9)
    vin = np.minimum(time / 20e-6, 1.0) * 0.45
    vb = np.where(time < 25e-6, vin, np.minimum(vin + (vb_late - 0.45) * (time - 25e-6) / 10e-6, vb_late))
    pause = (time >= 100e-6) & (time < 300e-6 - 1e-6)
    vb = np.where(pause, vb_late - droop * (time - 100e-6) / 200e-6, vb)
    pg = np.where(pause, 2.8, 0.0)
    db1 = clock(time, (time > 22e-6) & ~pause, vin)
    rdy = np.where(time >= ready_at, vb, 0.0)
    write(tmp_path / "boost_vdd.txt", {"time": time, "v(vin)": vin, "v(vb)": vb, "v(db1)": db1, "v(pg)": pg, "v(rdy)": rdy})
    high = np.minimum(5 * vin, limit)
    write(tmp_path / "boost_1v0.txt", {"time": time, "v(vin)": 2 * vin, "v(vb)": high, "v(db1)": db1, "v(pg)": pg, "v(rdy)": high})
    return post.boost(tmp_path)


def test_boost_figures(tmp_path):
    figures = boost_waves(tmp_path, droop=0.1)
    assert figures["vb_v"] == pytest.approx(0.8, abs=1e-3)
    assert figures["vin_v"] == pytest.approx(0.45, abs=1e-3)
    assert figures["vb_ratio"] == pytest.approx(0.8 / 0.45, rel=1e-3)
    assert figures["t_ready_us"] == pytest.approx(30.0, abs=0.1)
    assert figures["vb_after_pause_v"] == pytest.approx(0.7, abs=3e-3)
    assert figures["vb_max_v"] == pytest.approx(1.9)
    assert abs(figures["vb_before_run_margin_v"]) < 1e-3


def test_boost_picks_the_highest_vb_at_one_volt(tmp_path):
    assert boost_waves(tmp_path, limit=2.05)["vb_max_v"] == pytest.approx(2.05)


def test_boost_never_ready_has_no_ready_time(tmp_path):
    assert math.isnan(boost_waves(tmp_path, ready_at=1.0)["t_ready_us"])


def test_boost_without_a_pause_cannot_run(tmp_path):
    boost_waves(tmp_path)
    data = (tmp_path / "boost_vdd.txt").read_text().splitlines()
    header = data[0].split()
    column = header.index("v(pg)")
    rows = [" ".join("0" if index == column else word for index, word in enumerate(line.split())) for line in data[1:]]
    (tmp_path / "boost_vdd.txt").write_text("\n".join([data[0]] + rows) + "\n")
    with pytest.raises(WaveError):
        post.boost(tmp_path)
def short_points(path, drift=0.0, net_2v8=-30e-9):
    """The two short pump_iv points; drift is the net current's change over the run."""
    time = np.arange(0, 160e-6, 10e-9)
    for label, net in (("2v0", 400e-9), ("2v8", net_2v8)):
        columns = {"time": time, "v(vin)": 0 * time + 0.44, "v(vb)": 0 * time + 0.75, "v(ph1)": clock(time, True, 0.44),
                   "i(vhold)": net + drift * time / time[-1] + 1e-6 * np.sin(2 * np.pi * 1e6 * time),
                   "i(vdetector)": 0 * time + 15e-9, "i(vcell)": 0 * time + 32e-6}
        if label == "2v8":
            columns |= {f"v(xpump.n{stage})": 0 * time + 0.44 + stage * 0.2 for stage in range(1, 13)}
        write(path / f"iv_{label}.txt", columns)


def test_pump_iv_short_gives_both_settled_points(tmp_path):
    short_points(tmp_path)
    figures = post.pump_iv_short(tmp_path)
    assert figures["i_net_2v0_na"] == pytest.approx(400, abs=1.0)
    assert figures["i_net_2v8_na"] == pytest.approx(-30, abs=1.0)
    assert figures["i_gross_2v8_na"] == pytest.approx(-30 + 280 + 15, abs=1.0)
    assert figures["vin_2v8_v"] == pytest.approx(0.44)
    assert figures["stage1_v"] == pytest.approx(0.64)


def test_pump_iv_short_fails_a_current_still_drifting(tmp_path):
    short_points(tmp_path, drift=400e-9)
    figures = post.pump_iv_short(tmp_path)
    assert math.isnan(figures["i_net_2v0_na"]) and math.isnan(figures["i_net_2v8_na"])
    assert figures["i_net_2v8_na"] != figures["i_net_2v8_before_na"]
    assert -30 + 400 * 130 / 160 - figures["i_net_2v8_before_na"] == pytest.approx(0, abs=5.0)


def test_pump_iv_short_takes_a_small_drift_within_ten_nanoamperes(tmp_path):
    short_points(tmp_path, drift=40e-9, net_2v8=60e-9)
    figures = post.pump_iv_short(tmp_path)
    assert figures["i_net_2v8_na"] == pytest.approx(60 + 40 * 150 / 160, abs=1.0)


def test_pump_iv_short_without_enough_clock_edges_is_unmeasured(tmp_path):
    short_points(tmp_path)
    text = (tmp_path / "iv_2v8.txt").read_text().splitlines()
    (tmp_path / "iv_2v8.txt").write_text("\n".join(text[: len(text) // 5]) + "\n")
    figures = post.pump_iv_short(tmp_path)
    assert math.isnan(figures["i_net_2v8_na"])
    assert figures["clock_edges_2v8"] < 41


def test_pump_iv_short_without_its_files_cannot_run(tmp_path):
    with pytest.raises(WaveError):
        post.pump_iv_short(tmp_path)
def test_regulation_delay_is_the_worst_rise_after_the_static_trip(tmp_path):
    time = np.arange(0, 1e-3, 50e-9)
    vout, pg, running = regulation_waves(time)
    write_regulation(tmp_path, time, vout, pg, running, trip=2.40, cell=30e-6)
    figures = post.regulation(tmp_path)
    assert figures["static_trip_v"] == pytest.approx(2.40, abs=2e-3)

    # First rise: 2.0 V + 0.45 V per 100 us crosses 2.40 V at 88.9 us, PG at 100 us
    # Second rise: 2.1 V + 0.35 V per 100 us crosses 2.40 V at 385.7 us, PG at 400 us
    trip = figures["static_trip_v"]
    assert figures["delay_us"] == pytest.approx(400 - (300 + (trip - 2.1) / 0.35 * 100), abs=0.1)
    assert figures["delay_us"] == pytest.approx(14.3, abs=0.2)
    assert figures["iin_ua"] == pytest.approx(30.0, rel=1e-3)


def test_trip_delays_signed_and_either_order():
    time = np.arange(0, 200e-6, 10e-9)

    # Two phases: the output rises through 2.3 V at 30 us and 130 us, with 50 mV of ripple later
    phase = np.where(time < 100e-6, time, time - 100e-6)
    vout = 2.0 + 0.01e6 * phase + 0.025 * np.sin(2 * np.pi * 1e6 * time) * (phase > 35e-6)
    falls = np.array([90e-6, 190e-6])
    first, second = 30e-6, 130e-6
    delays = post.trip_delays(time, vout, np.array([first + 0.5e-6, second + 3e-6]), falls, 2.3)
    assert delays == pytest.approx([0.5e-6, 3e-6], abs=2e-8)
    assert post.trip_delays(time, vout, np.array([second + 3e-6, first + 0.5e-6]), falls, 2.3).max() == \
        pytest.approx(3e-6, abs=2e-8)

    # PG before the output reaches the trip gives a negative delay
    early = post.trip_delays(time, vout, np.array([first - 2e-6]), falls, 2.3)
    assert early[0] == pytest.approx(-2e-6, abs=2e-8)

    # A phase that never reaches the trip is left out
    assert post.trip_delays(time, vout, np.array([first]), falls, 3.5).size == 0


def test_static_trip_of_a_sweep_that_never_trips_fails(tmp_path):
    write_sweep(tmp_path, lambda sweep: 0 * sweep)
    with pytest.raises(WaveError):
        post.static_trip(tmp_path)


def test_static_trip_without_its_sweep_fails(tmp_path):
    with pytest.raises(WaveError):
        post.static_trip(tmp_path)
    (tmp_path / "static.txt").write_text("time v(vref)\n0 1.95\n0.09 2.4\n0.18 2.85\n")
    with pytest.raises(WaveError):
        post.static_trip(tmp_path)


def test_static_trip_reads_the_replica_where_its_pg_rises(tmp_path):
    write_sweep(tmp_path, lambda sweep: np.where(sweep > 2.3, sweep, 0.0))
    assert post.static_trip(tmp_path) == pytest.approx(2.3, abs=2e-3)
    write_sweep(tmp_path, lambda sweep: np.where(sweep > 2.6, sweep, 0.0))
    assert post.static_trip(tmp_path) == pytest.approx(2.6, abs=2e-3)


def test_running_mean_removes_ripple_and_keeps_the_ramp():
    time = np.arange(0, 20e-6, 5e-9)
    ramp = 2.0 + 0.01e6 * time
    centres, means = post.running_mean(time, ramp + 0.05 * np.sin(2 * np.pi * 1e6 * time), 2e-6)
    inside = (centres > 2e-6) & (centres < 17e-6)
    assert np.abs(means[inside] - (2.0 + 0.01e6 * centres[inside])).max() < 2e-3
    with pytest.raises(WaveError):
        post.running_mean(time, ramp, 30e-6)


def clear_history(time, rise_at, left=0.0, rate=10e3, pg_before=True):
    """Output up to 2.8 V with PG high, emptied in 2 us, 20 us at 0 V and a ramp at rate (V/s).

    PG is left at left after the fall and follows the output again once it passes rise_at.
    """
    vout = np.interp(time, [0, 200e-6, 300e-6, 302e-6, 322e-6, 322e-6 + 2.8 / rate], [0, 2.8, 2.8, 0, 0, 2.8])
    restart = time >= 302e-6
    pg = np.where(restart, np.where(vout >= rise_at, vout, left), vout if pg_before else 0.0)
    return vout, pg


def write_clear(path, rise, rise_half, left=0.0, pg_before=True):
    time = np.arange(0, 900e-6, 50e-9)
    vout, pg = clear_history(time, rise, left, pg_before=pg_before)
    vout_half, pg_half = clear_history(time, rise_half, left, rate=5e3, pg_before=pg_before)
    write(path / "waves.txt", {"time": time, "v(vout)": vout, "v(pg)": pg, "v(vout_half)": vout_half,
                               "v(pg_half)": pg_half})


def test_pg_clear_reads_each_restart_and_their_difference(tmp_path):
    write_clear(tmp_path, 2.40, 2.55)
    figures = post.pg_clear(tmp_path)
    assert figures["rise_v"] == pytest.approx(2.40, abs=2e-3)
    assert figures["rise_half_v"] == pytest.approx(2.55, abs=2e-3)
    assert figures["rate_shift_v"] == pytest.approx(-0.15, abs=3e-3)
    assert figures["fall_us"] == pytest.approx(2.0 * (0.95 - 0.05 / 2.8), abs=0.05)


def test_pg_clear_in_the_other_order(tmp_path):
    write_clear(tmp_path, 2.55, 2.40)
    figures = post.pg_clear(tmp_path)
    assert figures["rise_v"] == pytest.approx(2.55, abs=2e-3)
    assert figures["rate_shift_v"] == pytest.approx(0.15, abs=3e-3)


def test_pg_clear_counts_charge_left_on_pg(tmp_path):
    write_clear(tmp_path, 2.40, 2.40, left=0.45)
    assert post.pg_clear(tmp_path)["rise_v"] < 0.1


def test_pg_clear_ignores_a_small_remainder_on_pg(tmp_path):
    write_clear(tmp_path, 2.40, 2.40, left=0.2)
    assert post.pg_clear(tmp_path)["rise_v"] == pytest.approx(2.40, abs=2e-3)


def test_pg_clear_without_pg_high_before_the_fall_cannot_run(tmp_path):
    write_clear(tmp_path, 2.40, 2.40, pg_before=False)
    with pytest.raises(WaveError):
        post.pg_clear(tmp_path)


def test_pg_clear_without_its_waves_cannot_run(tmp_path):
    assert post.main(["pg_clear", "--dir", str(tmp_path)]) == 1


def test_first_pg_high_that_never_comes_is_missing():
    time = np.linspace(0, 1e-3, 1001)
    vout = 2.8 * time / 1e-3
    assert math.isnan(post.first_pg_high(time, vout, np.zeros_like(time), 0.0))


def dump_waves(time, rise_at, dump=True, pg_at_dump=True):
    """Regulation between 2.45 and 2.65 V, a 2 us dump to 0.05 V at 120 us, and a pump-up at 10 V/ms.

    PG is high from 20 us and follows the output again once it passes rise_at after the dump.
    """
    points = [(0, 2.5), (20e-6, 2.65), (120e-6, 2.55)]
    if dump:
        points += [(122e-6, 0.05), (122e-6 + 2.75 / 10e3, 2.8), (600e-6, 2.8)]
    else:
        points += [(600e-6, 2.3)]
    vout = np.interp(time, *zip(*points))
    gate = np.where((time >= 120e-6) & (time < 122e-6) & dump, 3.3, 0.0)
    high = (time >= 20e-6) & (time < 122e-6) if pg_at_dump else (time >= 20e-6) & (time < 100e-6)
    pg = np.where(high | ((time >= 122e-6) & (vout >= rise_at)), vout, 0.0)
    return {"time": time, "v(vin)": np.full_like(time, 0.45), "v(vout)": vout, "v(pg)": pg,
            "v(xdut.ph1)": clock(time, ~high, 0.45), "v(dump_gate)": gate}


def test_dump_restart_reads_the_rise_after_the_dump(tmp_path):
    time = np.arange(0, 600e-6, 20e-9)
    write(tmp_path / "waves.txt", dump_waves(time, 2.6))
    figures = post.dump_restart(tmp_path)
    assert figures["rise_v"] == pytest.approx(2.6, abs=3e-3)
    assert figures["vout_min_v"] == pytest.approx(0.05, abs=1e-3)
    assert figures["t_2v0_us"] == pytest.approx(1.95 / 10e3 * 1e6, abs=0.5)
    assert figures["pg_high_below_2v0_us"] == 0


def test_dump_restart_catches_an_early_pg(tmp_path):
    time = np.arange(0, 600e-6, 20e-9)
    write(tmp_path / "waves.txt", dump_waves(time, 0.8))
    figures = post.dump_restart(tmp_path)
    assert figures["rise_v"] == pytest.approx(0.8, abs=3e-3)
    assert figures["pg_high_below_2v0_us"] == pytest.approx(1.2 / 10e3 * 1e6, abs=0.5)


def test_dump_restart_without_a_dump_cannot_run(tmp_path):
    time = np.arange(0, 600e-6, 20e-9)
    write(tmp_path / "waves.txt", dump_waves(time, 2.6, dump=False))
    with pytest.raises(WaveError):
        post.dump_restart(tmp_path)


def test_dump_restart_with_pg_low_at_the_dump_cannot_run(tmp_path):
    time = np.arange(0, 600e-6, 20e-9)
    write(tmp_path / "waves.txt", dump_waves(time, 2.6, pg_at_dump=False))
    with pytest.raises(WaveError):
        post.dump_restart(tmp_path)
