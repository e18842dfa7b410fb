import json
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import model_fit  # noqa: E402
from model_fit import ModelError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
KNOWN = json.loads((CASES / "model_known.json").read_text())
PD_FALL, POWER_STOP = 100e-9, 350e-9


def table(name):
    return model_fit.read_table(CASES / name)


# tables

def test_complex_vectors_are_read_from_their_two_columns():
    open_loop = table("model_open_pair.txt")
    assert np.iscomplexobj(open_loop["v(outp)"])
    assert not np.iscomplexobj(open_loop["frequency"])
    assert open_loop["v(inp)"][0] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["model_garbled.txt", "model_ragged.txt", "no_such_table.txt"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(ModelError):
        table(name)


def test_missing_vector_fails():
    with pytest.raises(ModelError):
        model_fit.column(table("model_cm_current.txt"), "v(outp)")


# waveform measures

def test_crossings_of_a_known_triangle_in_both_directions():
    time = np.array([0.0, 1.0, 3.0, 4.0]) * 1e-9
    wave = np.array([0.0, 1.0, -1.0, 0.0])
    assert model_fit.crossing(time, wave, 0.5, 0.0, rising=True) == pytest.approx(0.5e-9)
    assert model_fit.crossing(time, wave, 0.5, 0.0, rising=False) == pytest.approx(1.5e-9)
    assert model_fit.crossing(time, wave, -0.5, 2e-9, rising=True) == pytest.approx(3.5e-9)
    with pytest.raises(ModelError):
        model_fit.crossing(time, wave, 1.5, 0.0, rising=True)


def test_mean_weights_uneven_steps_by_time():
    # 1 for 3 s, then a ramp from 1 to 3 in 1 s: 5/4 by area, where the mean of the points is 5/3
    time = np.array([0.0, 3.0, 4.0])
    wave = np.array([1.0, 1.0, 3.0])
    assert model_fit.mean_over(time, wave, 0.0, 4.0) == pytest.approx(1.25)
    assert model_fit.mean_over(time, wave, 3.0, 4.0) == pytest.approx(2.0)
    with pytest.raises(ModelError):
        model_fit.mean_over(time, wave, 1.0, 5.0)


# power-up

@pytest.mark.parametrize("order", [0, 1])
def test_power_up_gives_the_known_answers(order):
    found = model_fit.power_up(table(f"model_power_{order}.txt"), PD_FALL, POWER_STOP)
    expected = KNOWN[f"power_{order}"]
    for name in ("t_hold", "t_fall", "line_half", "line_most"):
        assert found[name] == pytest.approx(expected[name], abs=1e-12), name
    for name in ("idd_off", "idd_on", "imon"):
        assert found[name] == pytest.approx(expected[name], rel=1e-6), name


def test_hold_threshold_comes_from_its_own_levels():
    # hold falls to 0.3 V, not to 0: a threshold at half the supply would read 57 ps late
    found = model_fit.power_up(table("model_power_0.txt"), PD_FALL, POWER_STOP)
    assert found["t_hold"] == pytest.approx(16.0e-9, abs=1e-12)


@pytest.mark.parametrize("name", ["model_power_stuck.txt", "model_power_no_line.txt"])
def test_power_up_without_release_or_a_line_fails(name):
    with pytest.raises(ModelError):
        model_fit.power_up(table(name), PD_FALL, POWER_STOP)


def test_bias_rise_of_a_first_order_line():
    start, constant = 5e-9, 3e-9
    half = start + constant * math.log(2)
    most = start + constant * math.log(10)
    assert model_fit.bias_rise(half, most) == pytest.approx((start, constant), rel=1e-9)


def test_bias_rise_with_times_out_of_order_fails():
    with pytest.raises(ModelError):
        model_fit.bias_rise(9e-9, 7e-9)


# open-loop response and its fit

@pytest.mark.parametrize("case", ["pair", "real"])
def test_loop_parameters_give_the_known_answers(case):
    found = model_fit.loop_parameters(table(f"model_open_{case}.txt"))
    expected = KNOWN[f"open_{case}"]
    for name in ("rin", "rf", "cin", "a0", "fu", "fz", "fp2", "qp2"):
        assert found[name] == pytest.approx(expected[name], rel=1e-5), name
    # straight-line interpolation in log-log between points 1/40 decade apart
    assert found["crossover"] == pytest.approx(expected["crossover"], rel=3e-4)


def test_loop_with_its_pair_in_the_right_half_plane_fails():
    with pytest.raises(ModelError):
        model_fit.loop_parameters(table("model_open_unstable.txt"))


def test_loop_that_never_falls_through_one_fails():
    with pytest.raises(ModelError):
        model_fit.loop_parameters(table("model_open_short.txt"))


# held-on steps

@pytest.mark.parametrize("order", [0, 1])
def test_held_steps_give_the_known_answers(order):
    known = KNOWN["steps"]
    found = model_fit.held_steps(table(f"model_steps_{order}.txt"), known["times"], known["a0"],
                                 known["beta"], known["code"])
    assert found["sr"] == pytest.approx(known["sr"], rel=1e-6)
    for name in ("vos", "os_step", "cm_offset", "swing_low", "swing_high"):
        assert found[name] == pytest.approx(known[name], abs=1e-7), name


def test_slew_rate_of_a_rising_step_with_a_slow_tail():
    # straight at 2 V/ns to 60% of a 1 V step, then slower; 20% to 60% reads the straight part
    time = np.array([0.0, 1.0, 1.3, 3.0, 10.0]) * 1e-9
    vod = np.array([0.0, 0.0, 0.6, 0.9, 1.0])
    assert model_fit.slew_rate(time, vod, 1e-9, 1e-9, 10e-9) == pytest.approx(2e9)
    assert model_fit.slew_rate(time, -vod, 1e-9, 1e-9, 10e-9) == pytest.approx(2e9)


def test_input_offset_inverts_the_closed_loop():
    a0, beta, offset, vid = 800.0, 0.2, 2e-3, 0.25
    vod = (a0 * offset - a0 * (1 - beta) * vid) / (1 + a0 * beta)
    assert model_fit.input_offset(vod, vid, a0, beta) == pytest.approx(offset, rel=1e-9)
    assert model_fit.input_offset(-vod, -vid, a0, beta) == pytest.approx(-offset, rel=1e-9)


# common-mode loop

def test_common_mode_loop_gives_the_known_crossover_and_margin():
    frequency, loop = model_fit.middlebrook(table("model_cm_voltage.txt"), table("model_cm_current.txt"))
    crossover = model_fit.unity_crossing(frequency, loop)
    assert crossover == pytest.approx(KNOWN["cm"]["fcm"], rel=3e-4)
    assert model_fit.phase_margin(frequency, loop, crossover) == pytest.approx(KNOWN["cm"]["pm_cm"], abs=0.05)


def test_injections_at_different_frequencies_fail():
    current = table("model_cm_current.txt")
    current["frequency"] = current["frequency"] * 1.01
    with pytest.raises(ModelError):
        model_fit.middlebrook(table("model_cm_voltage.txt"), current)


# records: settling of each pulse of a train, distortion of a sine

@pytest.mark.parametrize("pulse", [0, 1, 2, 3])
def test_pulse_settling_gives_the_known_answers(pulse):
    known = KNOWN["train"]
    train = table("model_train.txt")
    found = model_fit.pulse_settling(train["time"], train["v(outp)"] - train["v(outn)"], train["v(pd)"],
                                     known["finals"][pulse], known["falls"][pulse], known["on_time"])
    expected = known["settle"][pulse]
    if expected is None:
        assert math.isinf(found)
    else:
        # straight lines between points 0.5 ns apart on the exponential
        assert found == pytest.approx(expected, abs=10e-12)


def test_pulse_settling_against_the_wrong_sign_never_settles():
    known = KNOWN["train"]
    train = table("model_train.txt")
    found = model_fit.pulse_settling(train["time"], train["v(outp)"] - train["v(outn)"], train["v(pd)"],
                                     -known["finals"][0], known["falls"][0], known["on_time"])
    assert math.isinf(found)


def sine_with_harmonics(second, third, periods=6, frequency=1e6):
    # uneven points, as a simulator's steps are
    time = np.sort(np.concatenate([np.linspace(0, periods / frequency, 3001),
                                   np.linspace(0, periods / frequency, 777)[1:-1]]))
    phase = 2 * math.pi * frequency * time
    return time, np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.cos(3 * phase)


def test_distortion_of_a_sine_with_known_harmonics():
    time, wave = sine_with_harmonics(0.01, 0.005)
    expected = 10 * math.log10(0.01 ** 2 + 0.005 ** 2)
    assert model_fit.harmonic_distortion(time, wave, 1e6, 1e-6, 4) == pytest.approx(expected, abs=0.01)
    # half the harmonics read 6 dB lower
    time, wave = sine_with_harmonics(0.005, 0.0025)
    assert model_fit.harmonic_distortion(time, wave, 1e6, 1e-6, 4) == pytest.approx(expected - 6.02, abs=0.01)


def test_distortion_past_the_end_of_the_data_fails():
    time, wave = sine_with_harmonics(0.01, 0.0)
    with pytest.raises(ModelError):
        model_fit.harmonic_distortion(time, wave, 1e6, 3e-6, 4)
