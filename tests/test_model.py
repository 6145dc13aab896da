import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import calibration, fit, mixer
from model.bench import BenchError, read_prints, wire_loads
from model.twotone import read_figures

ROOT = Path(__file__).resolve().parents[1]
R_LOAD = 1000.0


def ideal_mixer(c1=4e-3, c3=-2e-3, c2=0.0, input_gain=1.0, dpdn_gain=1.0):
    """Hard switch, flat load: the conversion is exactly (2/pi) R times the transconductor's IF terms."""
    return mixer.Mixer(c1=c1, c2=c2, c3=c3, input_gain=input_gain, dpdn_gain=dpdn_gain, switch_slope_v=1e-3,
                       lo_amplitude_v=0.8, lo_sharpness=200.0, load_conductance_s=1 / R_LOAD,
                       crossing_conductance_s=0.0, crossing_width_v=0.1, if_capacitance_f=1e-21,
                       if_compression_per_v2=0.0)


def hand_twotone(c1, c3, input_dbm):
    """IIP3 and IM3 of a cubic ahead of a hard switch, with the two-tone compression of the fundamental."""
    amplitude = math.sqrt(8 * 100 * 1e-3 * 10 ** (input_dbm / 10))
    fundamental = c1 * amplitude + 9 / 4 * c3 * amplitude**3
    product = 3 / 4 * abs(c3) * amplitude**3
    im3_dbc = 20 * math.log10(product / abs(fundamental))
    return input_dbm - im3_dbc / 2, im3_dbc, 20 * math.log10(2 / math.pi * abs(fundamental) * R_LOAD / amplitude)


# CONVERSION GAIN
def test_gain_of_a_hard_switch_and_flat_load():
    model = ideal_mixer(input_gain=0.9, dpdn_gain=0.8)
    expected = 20 * math.log10(2 / math.pi * 4e-3 * R_LOAD * 0.9 * 0.8)
    assert model.gain_db() == pytest.approx(expected, abs=1e-3)
    terms = model.gain_terms_db()
    assert terms["input"] == pytest.approx(20 * math.log10(0.9))
    assert terms["dpdn_loss"] == pytest.approx(20 * math.log10(0.8))
    assert abs(terms["switching_slope"]) < 1e-3 and abs(terms["load"]) < 1e-3


def test_switching_slope_and_crossing_load_lower_the_gain():
    hard = ideal_mixer()
    soft = ideal_mixer()
    soft.switch_slope_v = 0.3
    soft.lo_sharpness = 2.7
    soft.crossing_conductance_s = 2 / R_LOAD
    soft.crossing_width_v = 0.2
    terms = soft.gain_terms_db()
    assert terms["switching_slope"] < -0.05
    assert terms["load"] < -0.05
    assert soft.gain_db() == pytest.approx(hard.gain_db() + terms["switching_slope"] + terms["load"], abs=1e-3)


def test_gain_of_the_model_record_matches_its_terms():
    model = ideal_mixer(c3=0.0)
    model.switch_slope_v = 0.2
    model.lo_sharpness = 2.7
    model.crossing_conductance_s = 1 / R_LOAD
    model.if_capacitance_f = 2e-12
    result = mixer.twotone(model, -60.0)
    assert result["gain_db"] == pytest.approx(model.gain_db(), abs=1e-3)


# TWO-TONE IM3 AND IIP3
def test_twotone_of_known_polynomial():
    iip3, im3, gain = hand_twotone(4e-3, -2e-3, -20.0)
    result = mixer.twotone(ideal_mixer(), -20.0)
    assert result["iip3_dbm"] == pytest.approx(iip3, abs=0.02)
    assert result["im3_low_dbc"] == pytest.approx(im3, abs=0.04)
    assert result["im3_high_dbc"] == pytest.approx(im3, abs=0.04)
    assert result["gain_db"] == pytest.approx(gain, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(ideal_mixer().iip3_dbm(), abs=0.1)


@pytest.mark.parametrize("c3", [-2e-3, 2e-3])
def test_twotone_follows_the_sign_of_c3(c3):
    iip3, im3, gain = hand_twotone(4e-3, c3, -10.0)
    result = mixer.twotone(ideal_mixer(c3=c3), -10.0)
    assert result["iip3_dbm"] == pytest.approx(iip3, abs=0.02)
    assert result["gain_db"] == pytest.approx(gain, abs=0.01)


def test_twotone_sign_of_c3_moves_the_estimate_as_by_hand():
    compressive = mixer.twotone(ideal_mixer(c3=-2e-3), -10.0)["iip3_dbm"]
    expansive = mixer.twotone(ideal_mixer(c3=2e-3), -10.0)["iip3_dbm"]
    by_hand = hand_twotone(4e-3, 2e-3, -10.0)[0] - hand_twotone(4e-3, -2e-3, -10.0)[0]
    assert by_hand > 0.5
    assert expansive - compressive == pytest.approx(by_hand, abs=0.03)


def test_twotone_im3_rises_three_to_one():
    low = mixer.twotone(ideal_mixer(), -40.0)
    high = mixer.twotone(ideal_mixer(), -30.0)
    assert high["im3_low_dbc"] - low["im3_low_dbc"] == pytest.approx(20.0, abs=0.05)


def test_iip3_of_known_polynomial():
    # A_IIP3^2 = 4/3 |c1/c3| at the gates, and the input network halves the gate voltage
    expected = 10 * math.log10(4 / 3 * 2.0 / 0.25 / 800 / 1e-3)
    assert ideal_mixer(input_gain=0.5).iip3_dbm() == pytest.approx(expected, abs=1e-9)
    assert ideal_mixer(input_gain=0.5, c3=2e-3).iip3_dbm() == pytest.approx(expected, abs=1e-9)
    assert ideal_mixer(input_gain=0.5, c3=-1e-3).iip3_dbm() == pytest.approx(expected + 10 * math.log10(2), abs=1e-9)


def test_twotone_of_the_if_compression_alone():
    # a linear transconductor, so every product comes from v = v1 + k v1^3 at the IF
    model = ideal_mixer(c3=0.0)
    model.if_compression_per_v2 = -0.05
    gain = 2 / math.pi * 4e-3 * R_LOAD
    amplitude = mixer.tone_emf(-20.0)
    fundamental = gain * amplitude - 9 / 4 * 0.05 * (gain * amplitude) ** 3
    product = 3 / 4 * 0.05 * (gain * amplitude) ** 3
    result = mixer.twotone(model, -20.0)
    assert result["iip3_dbm"] == pytest.approx(-20.0 + 10 * math.log10(fundamental / product), abs=0.02)
    assert result["iip3_dbm"] == pytest.approx(model.iip3_dbm(), abs=0.1)
    expected = 10 * math.log10(4 / 3 / (0.05 * gain**2) / 800 / 1e-3)
    assert model.iip3_dbm() == pytest.approx(expected, abs=0.01)


def test_iip3_adds_the_two_cubics_in_phase():
    model = ideal_mixer(c3=-2e-3)
    model.if_compression_per_v2 = -0.05
    gain = 2 / math.pi * 4e-3 * R_LOAD
    expected = 10 * math.log10(4 / 3 / (2e-3 / 4e-3 + 0.05 * gain**2) / 800 / 1e-3)
    assert model.iip3_dbm() == pytest.approx(expected, abs=0.01)
    assert model.iip3_dbm(loads=False) == pytest.approx(ideal_mixer().iip3_dbm(), abs=1e-9)
    assert mixer.twotone(model, -30.0)["iip3_dbm"] == pytest.approx(expected, abs=0.1)


def test_iip3_refuses_a_linear_transconductor():
    with pytest.raises(ValueError, match="c3"):
        ideal_mixer(c3=0.0).iip3_dbm()
    model = ideal_mixer()
    model.if_compression_per_v2 = -(-2e-3 / 4e-3) / model.gate_to_if() ** 2
    with pytest.raises(ValueError, match="no third-order"):
        model.iip3_dbm()


def test_sfdr_of_known_levels():
    noise = mixer.noise_floor_dbm(16.0, 1e6)
    assert noise == pytest.approx(-173.98 + 16.0 + 60.0)
    assert mixer.sfdr_db(4.0, noise) == pytest.approx(2 / 3 * (4.0 - noise))
    with pytest.raises(ValueError):
        mixer.noise_floor_dbm(16.0, 0.0)


# FITS
def test_if_compression_fit():
    i = np.linspace(-130e-6, 130e-6, 53)
    linear = 2300.0 * i
    compression, misfit = fit.if_compression(i, 1e-3 + linear - 0.05 * linear**3)
    assert compression == pytest.approx(-0.05, rel=1e-6)


def test_transconductor_fit_of_known_polynomial():
    v = np.linspace(-0.2, 0.2, 81)
    i = 1e-6 + 3.5e-3 * v + 1e-4 * v**2 - 2.2e-3 * v**3
    c0, c1, c2, c3, misfit = fit.transconductor(v, i, 0.1)
    assert (c0, c1, c2, c3) == pytest.approx((1e-6, 3.5e-3, 1e-4, -2.2e-3), rel=1e-6)
    assert misfit < 1e-9


def test_switch_slope_fit():
    x = np.linspace(-1, 1, 201)
    full, slope, misfit = fit.switch_slope(x, -7e-5 * np.tanh(x / 0.19))
    assert full == pytest.approx(-7e-5, rel=1e-6)
    assert slope == pytest.approx(0.19, rel=1e-6)


def test_crossing_load_and_capacitance_fits():
    x = np.linspace(-1, 1, 201)
    held, extra, width, _ = fit.crossing_load(x, 4e-4 + 7e-4 / np.cosh(x / 0.16) ** 2)
    assert (held, extra, width) == pytest.approx((4e-4, 7e-4, 0.16), rel=1e-6)
    frequency = np.logspace(4, 8, 41)
    impedance = 1 / (4e-4 + 2j * math.pi * frequency * 2e-12)
    assert fit.if_capacitance(frequency, impedance, 20e6) == pytest.approx(2e-12, rel=1e-9)


def test_lo_waveform_fit():
    t = np.linspace(0, 4 / mixer.LO, 2001)
    x = 0.78 * np.tanh(2.7 * np.sin(2 * math.pi * mixer.LO * (t - 30e-12))) / math.tanh(2.7)
    amplitude, sharpness, misfit = fit.lo_waveform(t, x)
    assert (amplitude, sharpness) == pytest.approx((0.78, 2.7), rel=1e-4)


@pytest.mark.parametrize("damage", ["nan", "short", "flat"])
def test_fits_refuse_garbled_sweeps(damage):
    v = np.linspace(-0.2, 0.2, 81)
    i = 3.5e-3 * v
    if damage == "nan":
        i[5] = np.nan
    elif damage == "short":
        i = i[:-1]
    else:
        i = np.zeros_like(v)
    with pytest.raises(ValueError):
        fit.transconductor(v, i, 0.1)


# BENCH AND FIGURE RECORDS
def test_read_prints_real_and_complex(tmp_path):
    path = tmp_path / "print.txt"
    path.write_text("v(ifp) = 1.2488600169e+00\nv(rfp,rfn) = 9.69e-01,-3.08e-02\n")
    values = read_prints(path, ["v(ifp)", "v(rfp,rfn)"])
    assert values["v(ifp)"] == 1.2488600169
    assert values["v(rfp,rfn)"] == complex(0.969, -0.0308)


@pytest.mark.parametrize("text", ["v(ifp) = 1.0\n", "v(ifp) = 1.0\nv(ifn) = nan\n", "v(ifp) = 1.0\nv(ifn) = 1.0,\n",
                                  "v(ifp) = 1.0\nv(ifn) = 1.2e+0x\n", ""])
def test_read_prints_refuses_garbled_print(tmp_path, text):
    path = tmp_path / "print.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_prints(path, ["v(ifp)", "v(ifn)"])


def test_wire_loads_are_those_of_cesmix():
    lines = wire_loads().splitlines()
    assert "cwrfp rfp 0 30f" in lines
    assert "cwlobn lobn 0 40f" in lines
    assert len(lines) == 10


def model_log(mixer_model, **extra):
    lines = [f"{name} = {value:.6e}" for name, value in vars(mixer_model).items()]
    lines += [f"{name} = {value}" for name, value in extra.items()]
    return "SIGNOFF_CORNER=tt\n" + "\n".join(lines) + "\n"


def test_read_figures_round_trip(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(model_log(ideal_mixer(), gain_db=13.9, gain_error_db=0.11))
    figures = read_figures(path)
    assert figures["gain_error_db"] == 0.11
    rebuilt = mixer.Mixer.from_figures(figures)
    assert rebuilt.gain_db() == pytest.approx(ideal_mixer().gain_db(), abs=1e-4)


@pytest.mark.parametrize("damage", ["truncated", "nan", "missing", "garbled"])
def test_figures_refuse_garbled_record(tmp_path, damage):
    text = model_log(ideal_mixer(), gain_db=13.9, gain_error_db=0.11)
    if damage == "truncated":
        text = text[: len(text) // 2]
    elif damage == "nan":
        text = text.replace("c3 = -2.000000e-03", "c3 = nan")
    elif damage == "missing":
        text = text.replace("c1 = 4.000000e-03\n", "")
    else:
        text = text.replace("c3 = -2.000000e-03", "c3 = -2.0e-0q")
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(ValueError, match="c1|c3|crossing|load|if_|lo_|switch|gain|dpdn|input"):
        mixer.Mixer.from_figures(read_figures(path))


def test_read_figures_refuses_a_missing_log(tmp_path):
    with pytest.raises(OSError):
        read_figures(tmp_path / "command.log")


# SEARCH
STEP = 1.85e-3


@pytest.mark.parametrize("offset, code", [(10e-3, 37), (-20e-3, 21), (2e-3, 33), (-0.4e-3, 31), (70e-3, 63),
                                          (-70e-3, 0)])
def test_search_final_code(offset, code):
    final, edge, decisions = calibration.search(offset, STEP)
    assert final == code
    assert edge == 11
    assert len(decisions) == 6
    assert decisions[0][0] == calibration.MIDSCALE


def test_search_decisions_follow_the_rtl():
    # trial bit set on one edge, strobe, bit kept on the next edge when CMP is high
    _, _, decisions = calibration.search(10e-3, STEP)
    assert decisions == [(32, True), (48, False), (40, False), (36, True), (38, False), (37, True)]


def test_search_counts_the_comparator_offset():
    code, residual = calibration.trimmed_offset(0.0, STEP, comparator_offset=3e-3)
    assert code == 33
    assert residual == pytest.approx(-1.5 * STEP)


def test_trimmed_offset_is_within_half_a_step():
    for offset in np.linspace(-55e-3, 55e-3, 221):
        _, residual = calibration.trimmed_offset(offset, STEP)
        assert abs(residual) <= STEP / 2 + 1e-12


def test_trim_statistics_repeat_and_spread():
    first = calibration.trim_statistics(5e-3, 1e-3, STEP, 200)
    again = calibration.trim_statistics(5e-3, 1e-3, STEP, 200)
    assert all(np.array_equal(a, b) for a, b in zip(first, again))
    untrimmed, residual, codes = first
    assert np.std(untrimmed) == pytest.approx(5e-3, rel=0.15)
    assert np.sqrt(np.mean(residual**2)) == pytest.approx(math.sqrt(1e-6 + STEP**2 / 12), rel=0.15)
    with pytest.raises(ValueError):
        calibration.trim_statistics(5e-3, 1e-3, 0.0, 10)


@pytest.mark.parametrize("values", [[3e-3, -5e-3], [-5e-3, 3e-3]])
def test_worst_magnitude_both_orders(values):
    worst, index = calibration.worst_magnitude(values)
    assert worst == 5e-3
    assert values[index] == -5e-3


def test_worst_magnitude_refuses_empty_and_nan():
    with pytest.raises(ValueError):
        calibration.worst_magnitude([])
    with pytest.raises(ValueError):
        calibration.worst_magnitude([1e-3, math.nan])


@pytest.mark.parametrize("offset_mv", [10.0, -20.0, 2.0, -0.4, 70.0, -70.0])
def test_search_matches_the_rtl_in_icarus(tmp_path, offset_mv):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is needed to check the search against the RTL"
    image = tmp_path / "search.vvp"
    subprocess.run([iverilog, "-g2012", "-o", image, ROOT / "tests" / "cases" / "search_bench.sv",
                    ROOT / "rtl" / "cesmix_cal.sv"], check=True)
    done = subprocess.run([vvp, "-n", image, f"+offset_mv={offset_mv}", f"+step_mv={STEP * 1e3}"],
                          check=True, capture_output=True, text=True)
    words = dict(word.split("=") for word in done.stdout.split() if "=" in word)
    code, edge, _ = calibration.search(offset_mv * 1e-3, STEP)
    assert int(words["code"]) == code
    assert int(words["edges"]) == edge
