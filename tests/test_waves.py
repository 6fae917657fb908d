"""Tests of the waveform measurements"""

import math

import numpy as np
import pytest

from measure import waves
from measure.waves import WaveError


def square(frequency, stop, level=0.5, points=20001):
    time = np.linspace(0, stop, points)
    return time, np.where(np.sin(2 * np.pi * frequency * time) > 0, level, 0.0)


def sine(frequency, stop, points=20001):
    time = np.linspace(0, stop, points)
    return time, np.sin(2 * np.pi * frequency * time)


def test_crossings_of_a_sine_fall_where_expected():
    time, value = sine(1e6, 5e-6)
    rises = waves.crossings(time, value, 0.5, "rise")
    falls = waves.crossings(time, value, 0.5, "fall")
    assert rises[0] == pytest.approx(1 / 12 * 1e-6, rel=1e-3)
    assert falls[0] == pytest.approx(5 / 12 * 1e-6, rel=1e-3)
    assert rises.size == 5 and falls.size == 5


def test_crossings_keep_the_edge_apart():
    time, value = sine(1e6, 1e-6)
    assert waves.crossings(time, value, 0.5, "rise")[0] < waves.crossings(time, value, 0.5, "fall")[0]
    assert waves.crossings(time, value, 0.5, "both").size == 2


def test_crossings_against_a_moving_level():
    time = np.linspace(0, 1, 1001)
    assert waves.crossings(time, time, 1 - time, "rise")[0] == pytest.approx(0.5)
    assert waves.crossings(time, 1 - time, time, "rise").size == 0


def test_crossings_refuse_unknown_edge_and_short_input():
    time, value = sine(1e6, 1e-6)
    with pytest.raises(WaveError):
        waves.crossings(time, value, 0, "up")
    with pytest.raises(WaveError):
        waves.crossings(time[:1], value[:1], 0)
    with pytest.raises(WaveError):
        waves.crossings(time, value[:-1], 0)


def test_frequency_of_a_square_wave():
    time, value = square(1.25e6, 20e-6)
    edges = waves.crossings(time, value, 0.25, "rise")
    assert waves.frequency(edges) == pytest.approx(1.25e6, rel=2e-3)


def test_frequency_needs_two_edges():
    with pytest.raises(WaveError):
        waves.frequency([1e-6])


def test_mean_of_a_known_signal():
    time = np.linspace(0, 10e-6, 1001)
    ramp = time * 1e5
    assert waves.mean(time, ramp, 0, 10e-6) == pytest.approx(0.5)
    assert waves.mean(time, ramp, 5e-6, 10e-6) == pytest.approx(0.75)
    assert waves.mean(time, -ramp, 5e-6, 10e-6) == pytest.approx(-0.75)


def test_mean_of_a_square_wave_over_whole_periods():
    time, value = square(1e6, 10e-6, level=2e-6)
    assert waves.mean(time, value, 2e-6, 7e-6) == pytest.approx(1e-6, rel=2e-3)


def test_mean_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1, 11)
    with pytest.raises(WaveError):
        waves.mean(time, time, 0.5, 2)
    with pytest.raises(WaveError):
        waves.mean(time, time, 0.6, 0.4)


@pytest.mark.parametrize("values", [[2.3, 2.6], [2.6, 2.3]])
def test_worst_picks_by_kind_in_either_order(values):
    assert waves.worst(values, "max") == 2.6
    assert waves.worst(values, "min") == 2.3


def test_worst_takes_a_missing_figure_as_worst():
    assert math.isnan(waves.worst([2.3, math.nan], "max"))
    with pytest.raises(WaveError):
        waves.worst([], "max")
    with pytest.raises(WaveError):
        waves.worst([1.0], "mean")


def test_read_names_and_values(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(vin) v(xdut.ph1)\n0 0.5 0\n1e-9 0.49 0.1\n2e-9 0.48 0.2\n")
    data = waves.read(path, ["vin", "xdut.ph1"])
    assert data["vin"][1] == pytest.approx(0.49)
    assert data["xdut.ph1"][2] == pytest.approx(0.2)


@pytest.mark.parametrize("text", [
    "",
    "time v(vin)\n0 0.5\n",
    "time v(vin)\n0 0.5\n1e-9 abc\n2e-9 0.4\n",
    "time v(vin)\n0 0.5\n1e-9\n2e-9 0.4\n",
    "time v(vin)\n0 0.5\n2e-9 0.4\n1e-9 0.4\n",
    "time v(vin)\n0 0.5\n1e-9 nan\n2e-9 0.4\n",
    "v(vin) time\n0 0.5\n1e-9 0.4\n2e-9 0.4\n",
])
def test_read_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        waves.read(path)


def test_read_refuses_a_missing_file_and_vector(tmp_path):
    with pytest.raises(WaveError):
        waves.read(tmp_path / "none.txt")
    path = tmp_path / "waves.txt"
    path.write_text("time v(vin)\n0 0.5\n1e-9 0.4\n2e-9 0.4\n")
    with pytest.raises(WaveError):
        waves.read(path, ["vout"])
