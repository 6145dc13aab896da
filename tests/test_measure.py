import math
from pathlib import Path

import numpy as np
import pytest

from model import measure
import scripts

RS = 100.0
LO = 913e6
RF = 915e6
IF = 2e6


def uneven_grid(stop, points, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    grid = np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))
    grid[-1] = stop
    return grid


def polynomial_mixer(t, emf, offset, c1, c3):
    """Cubic stage ahead of an ideal sign mixer, as the transistor benches see it."""
    drive = offset + emf * np.cos(2 * math.pi * RF * t)
    out = c1 * drive + c3 * drive**3
    return out * np.sign(np.cos(2 * math.pi * LO * t))


# TONE AMPLITUDE
def test_tone_amplitude_known_sine():
    t = uneven_grid(1e-6, 200000, 1)
    x = 0.3 * np.cos(2 * math.pi * IF * t + 0.4) + 0.8 * np.sin(2 * math.pi * LO * t) + 0.05
    amplitude = measure.tone_amplitude(t, x, IF, 0.0, 1e-6)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(amplitude) == pytest.approx(0.4, abs=1e-3)


def test_tone_amplitude_sign_of_phase():
    t = uneven_grid(1e-6, 50000, 2)
    plus = measure.tone_amplitude(t, np.sin(2 * math.pi * IF * t), IF, 0.0, 1e-6)
    minus = measure.tone_amplitude(t, -np.sin(2 * math.pi * IF * t), IF, 0.0, 1e-6)
    assert np.angle(plus) == pytest.approx(-math.pi / 2, abs=1e-3)
    assert np.angle(minus) == pytest.approx(math.pi / 2, abs=1e-3)


def test_tone_amplitude_refuses_partial_cycles():
    t = uneven_grid(1e-6, 1000, 3)
    with pytest.raises(ValueError, match="whole number"):
        measure.tone_amplitude(t, np.cos(2 * math.pi * IF * t), IF, 0.0, 0.9e-6)


def test_tone_amplitude_refuses_window_outside_record():
    t = uneven_grid(1e-6, 1000, 4)
    with pytest.raises(ValueError, match="outside"):
        measure.tone_amplitude(t, np.cos(2 * math.pi * IF * t), IF, 0.5e-6, 1.5e-6)


@pytest.mark.parametrize("damage", ["nan", "backwards", "short"])
def test_tone_amplitude_refuses_garbled_record(damage):
    t = uneven_grid(1e-6, 1000, 5)
    x = np.cos(2 * math.pi * IF * t)
    if damage == "nan":
        x[500] = np.nan
    elif damage == "backwards":
        t[500], t[501] = t[501], t[500]
    else:
        x = x[:-1]
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, x, IF, 0.0, 1e-6)


# WRDATA
def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time v(ifp) v(ifn)\n 0 1.0 2.0\n 1e-9 1.5 2.5\n")
    columns = measure.read_wrdata(path, ["time", "v(ifn)"])
    assert list(columns["v(ifn)"]) == [2.0, 2.5]


@pytest.mark.parametrize("text", ["", " time v(ifp)\n 0 1.0\n 1e-9\n", " time v(ifp)\n 0 abc\n", " time v(x)\n 0 1\n",
                                  " time v(ifp)\n 0 1.0\n 1e-9 nan\n", " time v(ifp)\n 0 inf\n 1e-9 1.0\n"])
def test_read_wrdata_refuses_garbled_file(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["time", "v(ifp)"])


def test_read_wrdata_keeps_later_repeated_time(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time v(ifp)\n 0 1.0\n 1e-9 1.5\n 1e-9 1.7\n 2e-9 1.9\n")
    columns = measure.read_wrdata(path, ["time", "v(ifp)"])
    assert list(columns["time"]) == [0, 1e-9, 2e-9]
    assert list(columns["v(ifp)"]) == [1.0, 1.7, 1.9]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "none.txt", ["time"])


# THREE-POINT IIP3
def test_iip3_of_known_polynomial():
    c1, c3, v = 0.08, -0.5, 0.05
    gains = [c1 + 3 * c3 * offset**2 for offset in (0.0, v, -v)]
    expected = 10 * math.log10(abs(c1 / c3) / (6 * RS) / 1e-3)
    assert measure.iip3_dbm(*gains, v) == pytest.approx(expected, abs=1e-9)
    assert measure.available_dbm(math.sqrt(4 / 3 * abs(c1 / c3))) == pytest.approx(expected, abs=1e-9)


def test_iip3_swapped_sign_of_c3():
    c1, v = 0.08, 0.05
    compressive = [c1 - 1.5 * offset**2 for offset in (0.0, v, -v)]
    expansive = [c1 + 1.5 * offset**2 for offset in (0.0, v, -v)]
    assert measure.iip3_dbm(*compressive, v) == pytest.approx(measure.iip3_dbm(*expansive, v))
    assert measure.curvature_ratio(*compressive, v) == pytest.approx(-0.5 / c1)
    assert measure.curvature_ratio(*expansive, v) == pytest.approx(0.5 / c1)


def test_iip3_scales_with_offset_squared():
    c1, c3 = 0.08, -0.5
    small = [c1 + 3 * c3 * offset**2 for offset in (0.0, 0.05, -0.05)]
    large = [c1 + 3 * c3 * offset**2 for offset in (0.0, 0.1, -0.1)]
    assert measure.iip3_dbm(*small, 0.05) == pytest.approx(measure.iip3_dbm(*large, 0.1))
    assert measure.iip3_dbm(*small, 0.1) == pytest.approx(measure.iip3_dbm(*small, 0.05) + 20 * math.log10(2))


def test_iip3_refuses_flat_record():
    with pytest.raises(ValueError, match="no third-order"):
        measure.iip3_dbm(0.08, 0.08, 0.08, 0.05)


@pytest.mark.parametrize("args", [(0.0, 0.1, 0.1, 0.05), (0.08, math.nan, 0.07, 0.05), (0.08, 0.07, 0.07, 0.0)])
def test_iip3_refuses_garbled_input(args):
    with pytest.raises(ValueError):
        measure.iip3_dbm(*args)


def test_iip3_from_mixer_records():
    c1, c3, emf, v = 0.1, -0.4, 0.002, 0.08
    t = uneven_grid(1e-6, 400000, 6)
    gains = []
    for offset in (0.0, v, -v):
        out = polynomial_mixer(t, emf, offset, c1, c3)
        gains.append(abs(measure.tone_amplitude(t, out, IF, 0.0, 1e-6)) / emf)
    expected = 10 * math.log10(abs(c1 / c3) / (6 * RS) / 1e-3)
    assert measure.iip3_dbm(*gains, v) == pytest.approx(expected, abs=0.05)
    assert measure.gain_db(gains[0] * emf, emf) == pytest.approx(20 * math.log10(2 / math.pi * c1), abs=0.01)


# TWO-TONE IIP3
def test_twotone_iip3_of_known_polynomial():
    c1, c3, emf = 1.0, -0.2, 0.05
    t = np.linspace(0.0, 1e-6, 20001)
    f1, f2 = 5e6, 6e6
    drive = emf * (np.cos(2 * math.pi * f1 * t) + np.cos(2 * math.pi * f2 * t))
    out = c1 * drive + c3 * drive**3
    fundamental = measure.tone_amplitude(t, out, f1, 0.0, 1e-6)
    intermod = measure.tone_amplitude(t, out, 2 * f1 - f2, 0.0, 1e-6)
    expected = 10 * math.log10(abs(c1 / c3) / (6 * RS) / 1e-3)
    got = measure.twotone_iip3_dbm(measure.available_dbm(emf), fundamental, intermod)
    assert got == pytest.approx(expected, abs=0.3)


def test_twotone_refuses_missing_product():
    with pytest.raises(ValueError):
        measure.twotone_iip3_dbm(-20.0, 0.1, 0.0)


# TRIM CODE MARGIN
@pytest.mark.parametrize("code, margin", [(2, 2), (61, 2), (32, 31), (31, 31), (0, 0), (63, 0)])
def test_code_margin_both_ends(code, margin):
    assert measure.code_margin(code) == margin


@pytest.mark.parametrize("code", [-1, 64, 3.5])
def test_code_margin_refuses_bad_code(code):
    with pytest.raises(ValueError):
        measure.code_margin(code)


def test_trim_code_reads_bits_most_significant_first():
    t = np.linspace(0.0, 1e-6, 1001)
    high, low = np.full_like(t, 1.8), np.zeros_like(t)
    late = np.where(t > 0.5e-6, 1.8, 0.0)
    bits = [high, low, low, late, low, high]
    assert measure.trim_code(t, bits, 0.6e-6, 1e-6, 0.9) == 0b100101
    assert measure.trim_code(t, bits, 0.0, 0.4e-6, 0.9) == 0b100001


# OFFSET READBACK
def test_check_offset_within_tolerance():
    assert measure.check_offset(0.0985, 0.1) == 0.0985
    assert measure.check_offset(-0.1015, -0.1) == -0.1015
    assert measure.check_offset(0.0015, 0.0, scale=0.1) == 0.0015


@pytest.mark.parametrize("measured, target", [(0.097, 0.1), (0.1, -0.1), (0.0, 0.1), (math.nan, 0.1)])
def test_check_offset_refuses_offset_off_target(measured, target):
    with pytest.raises(ValueError):
        measure.check_offset(measured, target)


def test_check_offset_zero_target_needs_scale():
    with pytest.raises(ValueError):
        measure.check_offset(0.0, 0.0)


# NOISE
NOISE_PRINT = """frequency = 9.150000e+08
inoise_spectrum = 1.0e-09
onoise_spectrum = {total:e}
onoise.m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8 = 3.0e-09
onoise.m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8.id = 2.9e-09
onoise.m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8.1overf = 0.7e-09
onoise_r.xdut.xgm.xr3.rbody = 2.0e-09
onoise_r.xdut.xgm.xr3.rbody_thermal = 2.0e-09
onoise_r.xdut.xgm.xr3.rhead = 1.0e-09
onoise_r.xdut.xgm.xr3.rhead_thermal = 1.0e-09
onoise_rrfp = 4.0e-09
onoise_rrfp_thermal = 4.0e-09
"""


def test_read_noise_densities_groups_generators(tmp_path):
    path = tmp_path / "noise_a_915e6"
    path.write_text(NOISE_PRINT.format(total=math.sqrt(9 + 4 + 1 + 16) * 1e-9))
    frequency, power, flicker = measure.read_noise_densities(path)
    assert frequency == 915e6
    assert power == pytest.approx({"xdut.xgm.xm1": 9e-18, "xdut.xgm.xr3": 5e-18, "rrfp": 16e-18})
    assert flicker == pytest.approx({"xdut.xgm.xm1": 0.49e-18})


@pytest.mark.parametrize("text", [NOISE_PRINT.format(total=4e-9), NOISE_PRINT.replace("frequency", "f").format(total=1),
                                  NOISE_PRINT.format(total=5.477e-9).replace("3.0e-09", "x")])
def test_read_noise_densities_refuses_garbled_print(tmp_path, text):
    path = tmp_path / "noise"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_noise_densities(path)


def test_square_wave_weights_keep_the_power():
    total = sum(2 * measure.square_wave_weight(k) for k in range(1, 20001, 2))
    assert total == pytest.approx(1.0, rel=1e-4)
    assert measure.square_wave_weight(1) == pytest.approx((2 / math.pi) ** 2)
    with pytest.raises(ValueError):
        measure.square_wave_weight(2)


TINY = 1e-12


def flat_folds(harmonics, lower, upper):
    return {k: ({"rs": lower, "probe": TINY}, {"rs": upper, "probe": TINY}) for k in harmonics}


def test_ssb_noise_factor_of_a_noiseless_mixer():
    factor, shares = measure.ssb_noise_factor(flat_folds((1,), 1.0, 1.0), {"probe": TINY}, {}, "probe", ("rs",), 0.0)
    assert factor == pytest.approx(2.0)
    factor, _ = measure.ssb_noise_factor(flat_folds((1, 3), 1.0, 1.0), {"probe": TINY}, {}, "probe", ("rs",), 0.0)
    assert factor == pytest.approx(2 * (1 + 1 / 9))


def test_ssb_noise_factor_reference_is_the_upper_sideband():
    factor, _ = measure.ssb_noise_factor(flat_folds((1,), 3.0, 1.0), {"probe": TINY}, {}, "probe", ("rs",), 0.0)
    assert factor == pytest.approx(4.0)


def test_ssb_noise_factor_post_switch_and_crossing():
    reference = measure.square_wave_weight(1)
    held = {"probe": TINY, "load": reference}
    crossing = {"probe": TINY, "load": 0.0, "switch": 10 * reference}
    factor, shares = measure.ssb_noise_factor(flat_folds((1,), 1.0, 1.0), held, crossing, "probe", ("rs",), 0.1)
    assert factor == pytest.approx(2.0 + 0.9 + 1.0)
    assert shares["switch"] == pytest.approx(1.0 / 3.9)
    assert sum(shares.values()) == pytest.approx(1.0)
    slow = {"switch": 10 * reference}
    factor, _ = measure.ssb_noise_factor(flat_folds((1,), 1.0, 1.0), held, crossing, "probe", ("rs",), 0.1, slow)
    assert factor == pytest.approx(2.0 + 0.9 + 0.1)


def test_ssb_noise_factor_refers_folds_through_the_probe():
    folds = {1: ({"rs": 1.0, "probe": TINY}, {"rs": 1.0, "probe": TINY / 2})}
    held = {"probe": TINY, "load": 2 * measure.square_wave_weight(1)}
    factor, _ = measure.ssb_noise_factor(folds, held, {}, "probe", ("rs",), 0.0)
    assert factor == pytest.approx((1.0 + 2.0 + 2.0) / 2.0)


def test_ssb_noise_factor_refuses_silent_source():
    with pytest.raises(ValueError):
        measure.ssb_noise_factor(flat_folds((1,), 1.0, 0.0), {"probe": TINY}, {}, "probe", ("rs",), 0.0)


@pytest.mark.parametrize("low, high", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_worst_twotone_iip3_picks_the_larger_product(low, high):
    worst = measure.worst_twotone_iip3_dbm(-30.0, 0.1, 0.1, low, high)
    assert worst == pytest.approx(-30.0 + 20 * math.log10(0.1 / 2e-3) / 2)


def test_crossing_fraction_of_a_triangle():
    t = uneven_grid(4e-9, 4000, 7)
    phase = (t * 1e9) % 1.0
    triangle = np.where(phase < 0.5, -1 + 4 * phase, 3 - 4 * phase)
    assert measure.crossing_fraction(t, triangle, 0.25, 0.0, 4e-9) == pytest.approx(0.25, abs=1e-3)
    assert measure.crossing_fraction(t, 0.5 * triangle, 0.25, 0.0, 4e-9) == pytest.approx(0.5, abs=1e-3)


def test_crossing_fraction_refuses_bad_input():
    t = uneven_grid(4e-9, 100, 8)
    with pytest.raises(ValueError):
        measure.crossing_fraction(t, np.sin(t * 1e9), 0.0, 0.0, 4e-9)
    with pytest.raises(ValueError):
        measure.crossing_fraction(t, np.sin(t * 1e9), 0.1, 0.0, 5e-9)


# EDGES
def test_rising_edges_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    x = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 1.0])
    edges = measure.rising_edges(t, x, 0.5)
    assert list(edges) == pytest.approx([1.25, 4.5])


def test_rising_edges_ignores_falling():
    t = np.linspace(0.0, 1.0, 11)
    assert measure.rising_edges(t, 1.0 - t, 0.5).size == 0


def test_rising_edges_refuses_backward_time():
    with pytest.raises(ValueError):
        measure.rising_edges(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)


def test_calibration_edges_counts_clock_between():
    t = np.linspace(0.0, 100.0, 10001)
    clock = (np.floor(t / 10.0 + 0.5) % 2 == 1).astype(float)  # rising at 5, 25, 45, ...
    enable = (t > 12.0).astype(float)
    done = (t > 66.0).astype(float)
    start, stop, edges = measure.calibration_edges(t, enable, done, clock, 0.5)
    assert start == pytest.approx(12.0, abs=0.02)
    assert stop == pytest.approx(66.0, abs=0.02)
    assert edges == 3


def test_calibration_edges_refuses_missing_done():
    t = np.linspace(0.0, 10.0, 101)
    with pytest.raises(ValueError):
        measure.calibration_edges(t, (t > 2).astype(float), np.zeros_like(t), (t > 5).astype(float), 0.5)


# WAKE
PERIOD = 1 / LO
ENABLE = 53e-9
TONE = 1.3e-6


def lo_ripple(t, amplitude):
    """An LO ripple with its third harmonic, which averages to zero over every whole period."""
    phase = 2 * math.pi * LO * (t - ENABLE) + 0.3
    return amplitude * (np.sin(phase) + np.sin(3 * phase) / 3)


def wake_record(before, after, step_periods, tail=None, tail_start=None):
    """Differential offset at before until EN + step_periods LO periods, then at after, with ripple."""
    t = np.linspace(0.0, 2.4e-6, 400001)
    step = ENABLE + step_periods * PERIOD
    x = np.where(t < step, before, after) + lo_ripple(t, 0.05)
    if tail is not None:
        x = np.where(t < tail_start, x, tail + lo_ripple(t, 0.05))
    return t, x


def test_period_means_of_a_ripple_and_a_level():
    t, x = wake_record(0.02, 0.02, 0)
    ends, means = measure.period_means(t, x, ENABLE, TONE, PERIOD)
    assert ends[0] == pytest.approx(ENABLE + PERIOD)
    assert len(ends) == int((TONE - ENABLE) / PERIOD)
    assert means == pytest.approx(0.02, abs=1e-5)


@pytest.mark.parametrize("before", [0.03, -0.03])
def test_calibrated_time_at_the_last_period_outside(before):
    # The step lies 0.3 of the way into period 701, whose mean is still outside 8 mV.
    t, x = wake_record(before, math.copysign(0.002, before), 700.3)
    done = ENABLE + 400 * PERIOD
    calibrated = measure.calibrated_time(t, x, ENABLE, done, TONE, 8e-3, PERIOD)
    assert calibrated == pytest.approx(701 * PERIOD, abs=0.1 * PERIOD)


def test_calibrated_time_in_the_period_mean():
    # Here the mean of the step's own period is 0.8 * 2 + 0.2 * 30 = 7.6 mV, inside the limit.
    t, x = wake_record(-0.03, -0.002, 700.2)
    calibrated = measure.calibrated_time(t, x, ENABLE, ENABLE + 400 * PERIOD, TONE, 8e-3, PERIOD)
    assert calibrated == pytest.approx(700 * PERIOD, abs=0.1 * PERIOD)


def test_calibrated_time_waits_for_done():
    t, x = wake_record(0.03, 0.002, 300.3)
    done = ENABLE + 1046e-9
    assert measure.calibrated_time(t, x, ENABLE, done, TONE, 8e-3, PERIOD) == pytest.approx(1046e-9, abs=1e-12)


@pytest.mark.parametrize("rail", [0.059, -0.059])
def test_calibrated_time_of_a_search_at_a_rail(rail):
    t, x = wake_record(0.03, rail, 700.3)
    calibrated = measure.calibrated_time(t, x, ENABLE, ENABLE + 1046e-9, TONE, 8e-3, PERIOD)
    assert calibrated == pytest.approx(2.4e-6 - ENABLE, abs=1e-15)


def test_calibrated_time_of_an_offset_that_leaves_before_the_tone():
    t, x = wake_record(0.03, 0.002, 700.3, tail=0.012, tail_start=1.2e-6)
    calibrated = measure.calibrated_time(t, x, ENABLE, ENABLE + 1046e-9, TONE, 8e-3, PERIOD)
    assert calibrated == pytest.approx(2.4e-6 - ENABLE, abs=1e-15)


def test_calibrated_time_without_done():
    t, x = wake_record(0.03, 0.002, 300.3)
    assert measure.calibrated_time(t, x, ENABLE, None, TONE, 8e-3, PERIOD) == pytest.approx(2.4e-6 - ENABLE)
    assert measure.calibrated_time(t, x, ENABLE, 1.35e-6, TONE, 8e-3, PERIOD) == pytest.approx(2.4e-6 - ENABLE)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards", "window"])
def test_calibrated_time_refuses_garbled_record(damage):
    t, x = wake_record(0.03, 0.002, 700.3)
    stop = TONE
    if damage == "nan":
        x[1000] = np.nan
    elif damage == "short":
        x = x[:-1]
    elif damage == "backwards":
        t[1000], t[1001] = t[1001], t[1000]
    else:
        stop = 3e-6
    with pytest.raises(ValueError):
        measure.calibrated_time(t, x, ENABLE, ENABLE + 400 * PERIOD, stop, 8e-3, PERIOD)


def common_mode_record(step_periods, level, final=1.25, after_done=None, done=None):
    """IF common mode at VDD, then at level until EN + step_periods LO periods, then at final."""
    t = np.linspace(0.0, 2.4e-6, 400001)
    step = ENABLE + step_periods * PERIOD
    x = np.where(t < ENABLE + 100e-9, 1.8, np.where(t < step, level, final)) + lo_ripple(t, 0.1)
    if after_done is not None:
        x = np.where(t < done, x, after_done + lo_ripple(t, 0.1))
    return t, x


@pytest.mark.parametrize("level", [0.19, 1.31])
def test_settled_time_at_the_last_period_outside(level):
    # The step lies 0.4 of the way into period 266, whose mean is still more than 10 mV away.
    done = ENABLE + 1046e-9
    t, x = common_mode_record(265.4, level, after_done=1.28, done=done)
    settled = measure.settled_time(t, x, ENABLE, done, 100e-9, 10e-3, PERIOD)
    assert settled == pytest.approx(266 * PERIOD, abs=0.1 * PERIOD)


def test_settled_time_against_the_mean_before_done():
    # The final value is taken before DONE, so a level within 10 mV of the start-up value but
    # 15 mV off the value before DONE counts as outside.
    done = ENABLE + 1046e-9
    t, x = common_mode_record(265.4, 1.25)
    x = np.where((t > ENABLE + 600e-9) & (t < done), x + 0.015, x)
    settled = measure.settled_time(t, x, ENABLE, done, 100e-9, 10e-3, PERIOD)
    assert settled == pytest.approx(600e-9, abs=PERIOD)


def test_settled_time_without_done():
    t, x = common_mode_record(265.4, 0.19)
    assert measure.settled_time(t, x, ENABLE, None, 100e-9, 10e-3, PERIOD) == pytest.approx(2.4e-6 - ENABLE)


@pytest.mark.parametrize("damage", ["nan", "early_done", "tolerance"])
def test_settled_time_refuses_garbled_input(damage):
    t, x = common_mode_record(265.4, 0.19)
    done, tolerance = ENABLE + 1046e-9, 10e-3
    if damage == "nan":
        x[2000] = np.inf
    elif damage == "early_done":
        done = ENABLE + 50e-9
    else:
        tolerance = 0.0
    with pytest.raises(ValueError):
        measure.settled_time(t, x, ENABLE, done, 100e-9, tolerance, PERIOD)


# NOISE SORTING BY NETS
CASES = Path(__file__).parent / "cases"

# Each generator of the schematic case and its renumbered twin in the extracted case
EXTRACTED = {
    "xdut.xcore.xgm.xm1": "xdut.xcore.x3", "xdut.xcore.xgm.xm2": "xdut.xcore.x11",
    "xdut.xcore.xgm.xm3": "xdut.xcore.x14", "xdut.xcore.xgm.xm4": "xdut.xcore.x2",
    "xdut.xcore.xgm.xr1": "xdut.xcore.x8", "xdut.xcore.xgm.xm5": "xdut.xcore.x5",
    "xdut.xcore.xgm.xr2": "xdut.xcore.x13", "xdut.xcore.xgm.xm6": "xdut.xcore.x16",
    "xdut.xcore.xgm.xr3": "xdut.xcore.x18", "xdut.xcore.xgm.xr4": "xdut.xcore.x7",
    "xdut.xcore.xquad.xm1": "xdut.xcore.x15", "xdut.xcore.xquad.xm2": "xdut.xcore.x12",
    "xdut.xcore.xquad.xm3": "xdut.xcore.x6", "xdut.xcore.xquad.xm4": "xdut.xcore.x0",
    "xdut.xcore.xload.xr1": "xdut.xcore.x10", "xdut.xcore.xload.xr5": "xdut.xcore.x21",
    "xdut.xcore.xload.xr2": "xdut.xcore.x22", "xdut.xcore.xload.xr6": "xdut.xcore.x19",
    "xdut.xcore.xload.xm1": "xdut.xcore.x4", "xdut.xcore.xload.xm2": "xdut.xcore.x9",
    "xdut.xcore.xload.xr3": "xdut.xcore.x17", "xdut.xcore.xload.xr4": "xdut.xcore.x1",
}
OUTSIDE_CORE = ("rrfp", "rrfn", "rlop", "rlon", "rif", "xmref", "xdut.xlobuf.xm1", "xdut.xlobuf.xm3",
                "xdut.xlobuf.xr1", "xdut.xcmfb.xm2", "xdut.xcmfb.xm16", "xdut.xdac.xmp5a", "xdut.xdac.xmsp5",
                "xdut.xdac.xmu5", "xdut.xcmp.xmpa", "xdut.xcmp.xrpa")
EXPECTED_GROUPS = {
    "rrfp": "source", "xdut.xcore.xgm.xm2": "gm_pair", "xdut.xcore.xgm.xm3": "tail",
    "xdut.xcore.xgm.xr1": "degeneration", "xdut.xcore.xgm.xr4": "gate_bias", "xdut.xcore.xgm.xm6": "replica",
    "xdut.xcore.xload.xm2": "pmos_loads", "xdut.xcore.xload.xr1": "load_resistors",
    "xdut.xcore.xload.xr6": "load_resistors",
    "xdut.xcore.xload.xr4": "cm_sense", "xdut.xcore.xquad.xm3": "switches", "rlop": "lo_buffer",
    "xdut.xlobuf.xr1": "lo_buffer", "xdut.xcmfb.xm16": "cmfb", "xdut.xdac.xmp5a": "dac",
    "xdut.xdac.xmsp5": "dac", "rif": "bench_load", "xmref": "other", "xdut.xcmp.xmpa": "other",
}


def noise_post():
    return scripts.load("benches/noise_post.py")


def test_device_nets_of_the_schematic_case():
    nets = measure.device_nets(CASES / "noise_schematic.sp")
    assert nets["rrfp"] == {"rfsp", "rfbp"}
    assert nets["xdut.xcore.xgm.xm1"] == {"xdut_xcore_dp", "rfp", "xdut_xcore_xgm_source_p", "0"}
    assert nets["xdut.xcore.xquad.xm4"] == {"ifn", "xdut_lobp", "xdut_xcore_dn", "0"}
    assert not {"xdut", "xdut.xcore", "xdut.xcore.xgm", "crfp", "vdd"} & set(nets)
    assert measure.generator_nets(nets, "xdut.xcore.xload.xr2.x0") == {"ifn", "xdut_xcore_xload_midn", "0"}
    with pytest.raises(ValueError, match="not in the netlist"):
        measure.generator_nets(nets, "xdut.xcore.xgm.xm9")
    assert set(EXTRACTED) | set(OUTSIDE_CORE) <= set(nets)


def test_noise_sorting_survives_extraction():
    post = noise_post()
    schematic = post.series_merged(measure.device_nets(CASES / "noise_schematic.sp"))
    extracted = post.series_merged(measure.device_nets(CASES / "noise_extracted.sp"))
    twin = dict(EXTRACTED, **{name: name for name in OUTSIDE_CORE})
    for name, other in twin.items():
        assert post.group_of(schematic[name]) == post.group_of(extracted[other]), name
        assert post.pre_switch(schematic[name]) == post.pre_switch(extracted[other]), name
    for name, group in EXPECTED_GROUPS.items():
        assert post.group_of(schematic[name]) == group, name
    assert {name for name in twin if post.pre_switch(schematic[name])} == {
        "rrfp", "rrfn", *(name for name in EXTRACTED if ".xgm." in name)}

    shares = dict(zip(twin, np.random.default_rng(9).dirichlet(np.ones(len(twin)))))
    by_schematic = post.grouped_shares(shares, schematic)
    by_extraction = post.grouped_shares({twin[name]: share for name, share in shares.items()}, extracted)
    assert by_extraction == pytest.approx(by_schematic, abs=1e-12)
    assert sum(by_schematic.values()) == pytest.approx(1.0)


def test_noise_sorting_refuses_an_unknown_generator():
    post = noise_post()
    nets = measure.device_nets(CASES / "noise_extracted.sp")
    with pytest.raises(ValueError, match="not in the netlist"):
        post.grouped_shares({"xdut.xcore.xgm.xm1": 1.0}, nets)


@pytest.mark.parametrize("text", ["* title\nx1 a b sub\n.subckt sub p\nr1 p 0 1\n.ends\n",
                                  "* title\n.subckt sub p\nr1 p 0 1\n",
                                  "* title\nr1 a\n",
                                  "* title\nz1 a b 1\n",
                                  "* title\n.include missing.sp\n"])
def test_device_nets_refuses_garbled_netlist(tmp_path, text):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    with pytest.raises((ValueError, OSError)):
        measure.device_nets(path)


def test_device_nets_reads_includes_and_skips_the_kit(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "models.spice").write_text("* kit\n.subckt sky130_fd_pr__nfet_01v8 d g s b\nm0 d g s b nmos\n.ends\n")
    (tmp_path / "cells.spice").write_text("* cells\n.subckt cell a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8\n+ w=1 l=1\n.ends\n")
    (tmp_path / "deck.sp").write_text(f"* deck\n.include {kit}/models.spice\n.include cells.spice\n"
                                      "x1 in out cell $ a comment\nr2 out 0 1k ; another\n")
    nets = measure.device_nets(tmp_path / "deck.sp", kit)
    assert nets == {"x1.xm1": {"in", "out", "0"}, "r2": {"out", "0"}}
