import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import post  # noqa: E402
from bugwake_model import thermal_voltage  # noqa: E402

VDD = 1.2
T_HOLD = 25e-6
T_PATTERN = 26e-6


def digital(edges, stop, step=5e-9):
    """dout from a list of (time, level) edges with 2 ns transitions."""
    time = np.arange(0.0, stop, step)
    level = np.zeros_like(time)
    for when, value in edges:
        level = np.where(time >= when, value, level)
    return time, level * VDD


def pattern_dout(bits, delay=300e-9, stop=33e-6):
    edges = [(T_PATTERN + index * post.BIT + delay, int(bit)) for index, bit in enumerate(bits)]
    edges.append((T_PATTERN + len(bits) * post.BIT + delay, 0))
    return digital(edges, stop)


# DECODE
def test_clean_pattern_has_no_error():
    time, dout = pattern_dout("1011")
    assert post.decode_errors(time, dout, VDD, T_HOLD, T_PATTERN) == 0


def test_inverted_pattern_misses_every_bit():
    time, dout = pattern_dout("0100")
    assert post.decode_errors(time, dout, VDD, T_HOLD, T_PATTERN) == 4


def test_pattern_at_half_rate_is_caught():
    edges = [(T_PATTERN, 1), (T_PATTERN + 2e-6, 0), (T_PATTERN + 4e-6, 1), (T_PATTERN + 8e-6, 0)]
    time, dout = digital(edges, 36e-6)
    assert post.decode_errors(time, dout, VDD, T_HOLD, T_PATTERN) >= 2


def test_false_one_before_pattern():
    time, dout = pattern_dout("1011")
    dout = np.where((time > 25.4e-6) & (time < 25.5e-6), VDD, dout)
    assert post.decode_errors(time, dout, VDD, T_HOLD, T_PATTERN) == 1


def test_dout_stuck_high_after_pattern():
    edges = [(T_PATTERN + 0.3e-6, 1), (T_PATTERN + 1.3e-6, 0), (T_PATTERN + 2.3e-6, 1)]
    time, dout = digital(edges, 33e-6)
    assert post.decode_errors(time, dout, VDD, T_HOLD, T_PATTERN) == 1


# WAKE
def test_wake_burst_seen():
    time, dout = digital([(26.2e-6, 1), (26.5e-6, 0)], 29e-6)
    assert post.wake_errors(time, dout, VDD, 25e-6, 26e-6, 26.3e-6) == 0


def test_wake_burst_missed():
    time, dout = digital([], 29e-6)
    assert post.wake_errors(time, dout, VDD, 25e-6, 26e-6, 26.3e-6) == 1


def test_wake_before_burst_and_after_tail():
    time, dout = digital([(25.5e-6, 1)], 29e-6)
    assert post.wake_errors(time, dout, VDD, 25e-6, 26e-6, 26.3e-6) == 2


# LOCK TIME
def settling(sign, tau=2e-6, final=20e-6, stop=40e-6):
    time = np.linspace(0.0, stop, 40001)
    return time, final * (1 + sign * np.exp(-time / tau))


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_time_from_either_side(sign):
    time, current = settling(sign)
    assert post.lock_time(time, current, 0.0) == pytest.approx(2e-6 * np.log(50), rel=1e-3)


def test_lock_time_takes_the_later_excursion():
    time, current = settling(1)
    current = np.where((time > 20e-6) & (time < 21e-6), 0.9 * 20e-6, current)
    assert post.lock_time(time, current, 0.0) == pytest.approx(21e-6, abs=2e-9)
    time, current = settling(-1)
    current = np.where((time > 20e-6) & (time < 21e-6), 1.1 * 20e-6, current)
    assert post.lock_time(time, current, 0.0) == pytest.approx(21e-6, abs=2e-9)


def test_lock_time_never_settled():
    time = np.linspace(0.0, 40e-6, 101)
    current = np.where(np.arange(101) % 2 == 0, 10e-6, 30e-6)
    current[-1] = 20e-6
    with pytest.raises(post.MeasureError):
        post.lock_time(time, current, 0.0)


# INPUTS
def test_missing_file_fails(tmp_path):
    with pytest.raises(post.MeasureError):
        post.read_table(str(tmp_path / "absent.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(dout)\n 0.0 0.0\n 1e-9 nope\n")
    with pytest.raises(post.MeasureError):
        post.read_table(str(path))


def test_empty_times_fail(tmp_path):
    path = tmp_path / "times.txt"
    path.write_text("t_hold\n")
    with pytest.raises(post.MeasureError):
        post.read_times(str(path))


def test_main_prints_errors(tmp_path, monkeypatch, capsys):
    time, dout = pattern_dout("1011")
    table = tmp_path / "decode_dout.txt"
    with open(table, "w") as handle:
        handle.write(" time v(dout)\n")
        for when, level in zip(time, dout):
            handle.write(f" {when:.8e} {level:.8e}\n")
    (tmp_path / "decode_times.txt").write_text(f"t_hold {T_HOLD}\nt_pattern {T_PATTERN}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    post.main(["post.py", "decode"])
    assert capsys.readouterr().out.strip() == "errors = 0"


# RESPONSIVITY
# A table of 1 uA at 0.6 V and 25.9 mV a neper reads 19.5 uA at v_bias, and the 0.5 uA pedestal makes it 20 uA. A
# base gain of V_T / 20 mV puts V_T at the base at -30 dBm, where the source's peak is 20 mV, so the square law
# gives 20 uA / 4 = 5 uA for 1 uW, 5 A/W.
def responsivity_case():
    volts = np.linspace(0.6, 0.9, 31)
    amps = 1e-6 * np.exp((volts - 0.6) / 0.0259)
    v_bias = 0.6 + 0.0259 * np.log(19.5)
    return dict(pin_dbm=-30.0, v_bias=v_bias, pedestal=0.5e-6, base_gain=thermal_voltage(27) / 20e-3,
                table=(volts, amps), temp_c=27)


def test_responsivity_of_a_square_law_stage():
    measured, predicted, error = post.responsivity(5e-6, **responsivity_case())
    assert measured == pytest.approx(5.0)
    assert predicted == pytest.approx(5.0, rel=1e-3)
    assert error == pytest.approx(0.0, abs=0.01)


def test_responsivity_adds_the_pedestal_back():
    case = responsivity_case()
    case["pedestal"] = 0.0
    assert post.responsivity(5e-6, **case)[1] == pytest.approx(5.0 * 19.5 / 20, rel=1e-3)


@pytest.mark.parametrize("dic", [2.5e-6, 10e-6])
def test_responsivity_error_either_way(dic):
    assert post.responsivity(dic, **responsivity_case())[2] == pytest.approx(6.02, abs=0.02)


def test_responsivity_with_falling_current_fails():
    with pytest.raises(post.MeasureError):
        post.responsivity(-5e-6, **responsivity_case())


def test_held_bias_outside_the_table_fails():
    case = responsivity_case()
    case["v_bias"] = 0.95
    with pytest.raises(post.MeasureError):
        post.responsivity(5e-6, **case)


# TESTER'S READINGS
def test_window_mean_weighs_time_not_samples():
    # A ramp sampled ten times as densely in its first half still averages to its middle.
    time = np.concatenate([np.linspace(0.0, 1e-6, 1001)[:-1], np.linspace(1e-6, 2e-6, 101)])
    ramp = 0.5 + 0.1 * time / 2e-6
    assert post.window_mean(time, ramp, 0.0, 2e-6) == pytest.approx(0.55, abs=1e-9)
    assert post.window_mean(time, ramp, 0.5e-6, 1.5e-6) == pytest.approx(0.55, abs=1e-9)


def test_window_outside_the_run_fails():
    time = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(post.MeasureError):
        post.window_mean(time, time, 0.5e-6, 2e-6)
    with pytest.raises(post.MeasureError):
        post.window_mean(time, time, 0.6e-6, 0.5e-6)


def drifting(step, drift, t_step=10e-6, stop=12e-6):
    """A baseline recovering at drift volts a second, with a step that settles with 0.1 us."""
    time = np.arange(0.0, stop, 5e-9)
    rise = np.where(time > t_step, 1 - np.exp(-(time - t_step) / 0.1e-6), 0.0)
    return time, 0.6 + drift * (time - t_step) + step * rise


@pytest.mark.parametrize("step", [20e-3, -20e-3])
@pytest.mark.parametrize("drift", [5e3, -5e3, 0.0])
def test_step_against_a_drifting_baseline(step, drift):
    # Without the baseline's line, a drift of 5 mV/us would add 6.25 mV to the reading 1 to 1.5 us after the step.
    time, level = drifting(step, drift)
    assert post.drifting_step(time, level, 8e-6, 10e-6, 11e-6, 11.5e-6) == pytest.approx(step, abs=1e-5)


def test_step_on_an_exponential_recovery():
    # 50 mV recovering with 20 us: a line over the 2 us before the step misses its curve by 0.18 mV 1 to 1.5 us
    # later, where the plain difference would be 1.8 mV off.
    time = np.arange(0.0, 12e-6, 5e-9)
    level = 0.6 - 0.05 * np.exp(-time / 20e-6) + np.where(time > 10e-6, 20e-3, 0.0)
    assert post.drifting_step(time, level, 8e-6, 10e-6, 11e-6, 11.5e-6) == pytest.approx(20e-3, abs=0.25e-3)


def test_step_windows_out_of_order_or_outside_the_run_fail():
    time, level = drifting(20e-3, 5e3)
    with pytest.raises(post.MeasureError):
        post.drifting_step(time, level, 10.5e-6, 10e-6, 11e-6, 11.5e-6)
    with pytest.raises(post.MeasureError):
        post.drifting_step(time, level, 8e-6, 10e-6, 9.5e-6, 11.5e-6)
    with pytest.raises(post.MeasureError):
        post.drifting_step(time, level, 8e-6, 10e-6, 11e-6, 13e-6)
