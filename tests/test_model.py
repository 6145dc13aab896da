import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench, calibration, fit, inputs, measure, mixer, twotone
from model.bench import BenchError, read_prints, wire_loads
from model.twotone import read_figures
import scripts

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
    first = calibration.trim_statistics(5e-3, 0.0, 1e-3, STEP, 200)
    again = calibration.trim_statistics(5e-3, 0.0, 1e-3, STEP, 200)
    assert all(np.array_equal(first[name], again[name]) for name in first)
    assert np.std(first["untrimmed"]) == pytest.approx(5e-3, rel=0.15)
    assert np.sqrt(np.mean(first["residual"] ** 2)) == pytest.approx(math.sqrt(1e-6 + STEP**2 / 12), rel=0.15)
    assert np.array_equal(first["codes"], first["quiet_codes"])
    with pytest.raises(ValueError):
        calibration.trim_statistics(5e-3, 0.0, 1e-3, 0.0, 10)
    with pytest.raises(ValueError):
        calibration.trim_statistics(5e-3, 0.0, 1e-3, STEP, 10, noise_sigma=math.nan)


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


# DAC TABLE, DECISION NOISE AND EXTRAPOLATION
def test_uniform_dac_is_the_search_of_the_step():
    table = calibration.Dac.uniform(STEP)
    for offset in (10e-3, -20e-3, 2e-3, -0.4e-3):
        assert calibration.search(offset, table) == calibration.search(offset, STEP)
    assert table.low[31] == pytest.approx(STEP / 2) and table.low[32] == pytest.approx(-STEP / 2)
    assert table.high[32] == pytest.approx(0.0, abs=1e-15)


def test_dac_table_from_the_sink_currents():
    # code 0 sinks more from IFN, so the IF offset is positive: 2 uA through 2 kohm is 4 mV
    currents = np.linspace(-2.0, 2.0, 64)
    table = calibration.Dac.from_currents(currents, currents + 0.1, 2000.0)
    assert table.low[0] == pytest.approx(4e-3)
    assert table.low[63] == pytest.approx(-4e-3)
    assert table.high[0] - table.low[0] == pytest.approx(-0.2e-3)
    assert np.allclose(table.steps(), 4 / 63 * 2e-3)
    with pytest.raises(ValueError):
        calibration.Dac.from_currents(currents[:-1], currents[:-1], 2000.0)
    with pytest.raises(ValueError):
        calibration.Dac.from_currents(currents, currents, 0.0)


def missing_code(code=40):
    """A DAC whose code repeats the offset of the one below, so that code is lost and the next step doubles."""
    table = calibration.Dac.uniform(STEP)
    low, high = table.low.copy(), table.high.copy()
    low[code], high[code] = low[code - 1], high[code - 1]
    return calibration.Dac(low, high)


def test_missing_dac_code_moves_the_statistics():
    whole = calibration.trim_statistics(10e-3, 0.0, 0.0, calibration.Dac.uniform(STEP), 400)
    broken = calibration.trim_statistics(10e-3, 0.0, 0.0, missing_code(), 400)
    assert np.max(np.abs(whole["residual"])) <= STEP / 2 + 1e-12
    assert np.max(np.abs(broken["residual"])) > 0.9 * STEP
    assert np.sqrt(np.mean(broken["residual"] ** 2)) > np.sqrt(np.mean(whole["residual"] ** 2))


def test_decision_noise_turns_codes_and_the_static_offset_does_not():
    quiet = calibration.trim_statistics(5e-3, 0.5e-3, 1e-3, STEP, 300)
    noisy = calibration.trim_statistics(5e-3, 0.5e-3, 1e-3, STEP, 300, noise_sigma=0.5e-3)
    assert np.array_equal(quiet["codes"], quiet["quiet_codes"])
    assert np.array_equal(noisy["quiet_codes"], quiet["codes"])
    assert np.count_nonzero(noisy["codes"] != noisy["quiet_codes"]) > 10
    assert np.array_equal(noisy["untrimmed"], quiet["untrimmed"])


def test_decision_noise_needs_a_generator():
    with pytest.raises(ValueError):
        calibration.search(1e-3, STEP, noise_sigma=1e-3)


# CIRCUIT FIGURES BY CORNER
def circuit_mixer():
    """The ideal mixer with 1 pF across its 1 kohm load, a 159 MHz IF pole."""
    model = ideal_mixer()
    model.if_capacitance_f = 1e-12
    return model


def write_inputs(folder, corner, noise_figure_db=16.0, untrimmed_mv=(4.0, 6.0), trip_mv=(-1.0, 0.5, 1.5),
                 dac=None, comparator_noise_uv=None):
    dac = dac or calibration.Dac.uniform(STEP)
    comparator_noise_uv = list(comparator_noise_uv or [200.0] * len(trip_mv))
    resistance = 1 / circuit_mixer().effective_conductance()
    inputs.write_record("noise", corner, {"nf_ssb_db": noise_figure_db}, "noise case", folder)
    inputs.write_record("offset", corner, {"seeds": [1, 2], "untrimmed_mv": list(untrimmed_mv)}, "offset case", folder)
    inputs.write_record("comparator", corner, {"seeds": [1, 2, 3], "trip_mv": list(trip_mv),
                                               "input_noise_uv": comparator_noise_uv}, "comparator case", folder)
    inputs.write_record("dac", corner, {"low_ua": list(-1e6 * dac.low / resistance),
                                        "high_ua": list(-1e6 * dac.high / resistance)}, "dac case", folder)


def test_corner_inputs_read_their_own_corner(tmp_path):
    write_inputs(tmp_path, "tt", noise_figure_db=15.5)
    write_inputs(tmp_path, "ss_cold", noise_figure_db=16.5)
    assert twotone.corner_inputs("tt", tmp_path)["noise_figure_db"] == 15.5
    assert twotone.corner_inputs("ss_cold", tmp_path)["noise_figure_db"] == 16.5


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_the_typical_noise_figure_at_another_corner_fails(tmp_path, corner):
    write_inputs(tmp_path, "tt")
    write_inputs(tmp_path, corner)
    shutil.copy(inputs.record_path("noise", "tt", tmp_path), inputs.record_path("noise", corner, tmp_path))
    with pytest.raises(inputs.RecordError, match=f"from tt, not from {corner}"):
        twotone.corner_inputs(corner, tmp_path)


@pytest.mark.parametrize("kind", ["noise", "offset", "comparator", "dac"])
def test_a_missing_record_stops_the_corner(tmp_path, kind):
    write_inputs(tmp_path, "ff_hot")
    inputs.record_path(kind, "ff_hot", tmp_path).unlink()
    with pytest.raises(inputs.RecordError, match=f"no {kind} record at ff_hot.*make"):
        twotone.corner_inputs("ff_hot", tmp_path)


def test_a_corner_without_records_names_every_missing_one(tmp_path):
    with pytest.raises(inputs.RecordError) as error:
        twotone.corner_inputs("ss_cold", tmp_path)
    text = str(error.value)
    for kind in ("noise", "offset", "comparator", "dac"):
        assert f"no {kind} record at ss_cold" in text
    assert "make mismatch writes it" in text and "make model-inputs writes it" in text


@pytest.mark.parametrize("damage", ["nan", "text", "empty", "kind", "json"])
def test_a_garbled_record_is_refused(tmp_path, damage):
    write_inputs(tmp_path, "tt")
    path = inputs.record_path("offset", "tt", tmp_path)
    record = json.loads(path.read_text())
    if damage == "nan":
        record["figures"]["untrimmed_mv"][1] = math.nan
    elif damage == "text":
        record["figures"]["untrimmed_mv"][1] = "4.2"
    elif damage == "empty":
        record["figures"]["untrimmed_mv"] = []
    elif damage == "kind":
        record["kind"] = "noise"
    path.write_text(json.dumps(record) if damage != "json" else json.dumps(record)[:-5])
    with pytest.raises(inputs.RecordError):
        twotone.corner_inputs("tt", tmp_path)


def test_sample_folders_with_and_without_a_parameter(tmp_path):
    for name in ("tt_sample_2", "tt_if_cm_1.35_sample_10", "tt_if_cm_1.35_sample_1", "ss_cold_sample_1", "tt"):
        (tmp_path / name).mkdir()
    assert list(inputs.sample_folders(tmp_path, "tt")) == [1, 2, 10]
    assert list(inputs.sample_folders(tmp_path, "ss_cold")) == [1]


def test_log_figures_take_the_last_print_and_refuse_a_missing_one(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("decision            =  1.8\ntrip_mv = 0.5\ntrip_mv = -2.5e-01\nbracket = nan\n")
    assert inputs.log_figures(path, ["trip_mv"]) == {"trip_mv": -0.25}
    for names in (["input_noise_uv"], ["bracket"], ["decision"]):
        with pytest.raises(inputs.RecordError):
            inputs.log_figures(path, names)


def load_mismatch():
    sys.path.insert(0, str(ROOT / "benches"))
    return scripts.load("benches/mismatch.py")


def test_mismatch_writes_the_record_of_its_corner(tmp_path, monkeypatch):
    mismatch = load_mismatch()
    monkeypatch.setattr(inputs, "FOLDER", tmp_path / "records")
    runs = tmp_path / "runs"
    for seed, untrimmed in ((1, 3.5), (2, 11.4)):
        folder = runs / f"ss_cold_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"untrimmed_mv = {untrimmed}\ntrimmed_mv = 0.4\ncode_margin = 20\n"
                                         f"final_code = 40\nedges_to_done = 11\n")
    mismatch.offset_record(runs, "ss_cold", "case")
    figures, source = inputs.load_record("offset", "ss_cold", ["untrimmed_mv"], tmp_path / "records")
    assert figures["untrimmed_mv"] == [3.5, 11.4] and figures["seeds"] == [1, 2]
    with pytest.raises(inputs.RecordError):
        inputs.load_record("offset", "tt", ["untrimmed_mv"], tmp_path / "records")
    (runs / "ss_cold_sample_2" / "post.log").write_text("trimmed_mv = 0.4\n")
    with pytest.raises(inputs.RecordError):
        mismatch.offset_record(runs, "ss_cold", "case")


# CORNER RESULTS
MODEL_FIGURES = {"transistor_gain_db": 14.2, "gain_error_db": 0.1}


def test_corner_results_against_hand_figures(tmp_path):
    write_inputs(tmp_path, "tt", noise_figure_db=16.0, untrimmed_mv=(3.0, 4.0), trip_mv=(-1.0, 0.0, 1.0))
    result = twotone.corner_results(circuit_mixer(), MODEL_FIGURES, twotone.corner_inputs("tt", tmp_path), seeds=300)

    # IIP3 of 4/3 |c1/c3| = 2.667 V^2 of EMF into 800 ohm is 5.23 dBm; kT + 16 dB + 60 dB(Hz) is -97.98 dBm
    assert result["iip3_dbm"] == pytest.approx(5.229, abs=1e-3)
    assert result["noise_dbm"] == pytest.approx(-97.98, abs=1e-3)
    assert result["sfdr_db"] == pytest.approx(2 / 3 * (5.229 + 97.98), abs=1e-3)
    assert result["gain_db"] == pytest.approx(20 * math.log10(2 / math.pi * 4e-3 * R_LOAD), abs=5e-3)
    assert result["transistor_gain_db"] == 14.2 and result["gain_error_db"] == 0.1
    assert result["twotone"]["input_dbm"] == twotone.TRANSISTOR_LEVEL

    # the spreads: rms of 3 and 4 mV, and the comparator's mean and sample sigma
    assert result["offset_sigma_mv"] == pytest.approx(math.sqrt(12.5))
    assert result["comparator_mean_mv"] == pytest.approx(0.0, abs=1e-12)
    assert result["comparator_sigma_mv"] == pytest.approx(1.0)
    assert result["comparator_noise_mv"] == pytest.approx(0.2)
    assert result["if_noise_mv"] == pytest.approx(0.32, abs=0.01)
    assert result["dac_step_mv"] == pytest.approx(STEP * 1e3)
    assert result["untrimmed_rms_mv"] == pytest.approx(math.sqrt(12.5), rel=0.15)
    assert result["trimmed_rms_mv"] == pytest.approx(math.sqrt(1 + (STEP * 1e3) ** 2 / 12), rel=0.2)
    assert 0 < result["extrapolated"] < 300
    assert result["turned_codes"] > 0


def test_corner_results_follow_each_corners_noise_figure(tmp_path):
    write_inputs(tmp_path, "tt", noise_figure_db=15.0)
    write_inputs(tmp_path, "ss_cold", noise_figure_db=17.0)
    typical = twotone.corner_results(circuit_mixer(), MODEL_FIGURES, twotone.corner_inputs("tt", tmp_path), seeds=20)
    cold = twotone.corner_results(circuit_mixer(), MODEL_FIGURES, twotone.corner_inputs("ss_cold", tmp_path), seeds=20)
    assert cold["noise_dbm"] - typical["noise_dbm"] == pytest.approx(2.0)
    assert typical["sfdr_db"] - cold["sfdr_db"] == pytest.approx(4 / 3)


def test_corner_results_label_the_seeds_beyond_the_samples(tmp_path):
    # both samples at 5 mV: the seeds drawn beyond 5 mV, about 32 %, are extrapolated
    write_inputs(tmp_path, "tt", untrimmed_mv=(5.0, 5.0), trip_mv=(0.5, 0.5, 0.5))
    result = twotone.corner_results(circuit_mixer(), MODEL_FIGURES, twotone.corner_inputs("tt", tmp_path), seeds=400)
    assert result["extrapolated"] / 400 == pytest.approx(0.317, abs=0.06)

    # 5 and 15 mV: an rms of 11.2 mV, so the seeds beyond 15 mV, about 18 %
    write_inputs(tmp_path, "ff_hot", untrimmed_mv=(5.0, 15.0), trip_mv=(0.5, 0.5, 0.5))
    result = twotone.corner_results(circuit_mixer(), MODEL_FIGURES, twotone.corner_inputs("ff_hot", tmp_path), seeds=400)
    assert result["extrapolated"] / 400 == pytest.approx(0.18, abs=0.05)


def test_corner_results_see_a_missing_dac_code(tmp_path):
    write_inputs(tmp_path, "tt", untrimmed_mv=(10.0, 10.0))
    write_inputs(tmp_path, "ss_cold", untrimmed_mv=(10.0, 10.0), dac=missing_code())
    whole = twotone.corner_results(circuit_mixer(), MODEL_FIGURES, twotone.corner_inputs("tt", tmp_path), seeds=300)
    broken = twotone.corner_results(circuit_mixer(), MODEL_FIGURES, twotone.corner_inputs("ss_cold", tmp_path), seeds=300)
    assert broken["dac_step_range_mv"] == pytest.approx((0.0, 2e3 * STEP))
    assert broken["trimmed_rms_mv"] > whole["trimmed_rms_mv"]


def test_corner_results_take_the_comparator_noise_rms_and_both_tails(tmp_path):
    # 100, 200 and 300 uV are 216 uV rms; seeds beyond 5 mV before trim or 1 mV of comparator offset are 53 %
    write_inputs(tmp_path, "tt", untrimmed_mv=(5.0, 5.0), trip_mv=(-1.0, 0.0, 1.0), comparator_noise_uv=(100.0, 200.0, 300.0))
    result = twotone.corner_results(circuit_mixer(), MODEL_FIGURES, twotone.corner_inputs("tt", tmp_path), seeds=400)
    assert result["comparator_noise_mv"] == pytest.approx(0.2160, abs=1e-4)
    assert result["extrapolated"] / 400 == pytest.approx(1 - 0.6827**2, abs=0.06)


def test_trim_statistics_follow_the_models_gain(tmp_path):
    # With c1 and c3 a third, the gain is 9.54 dB lower and so is the IF noise that each decision sees.
    # The comparator is quiet here, so every code that moves was moved by the IF noise.
    write_inputs(tmp_path, "tt", comparator_noise_uv=(0.0, 0.0, 0.0))
    circuit = twotone.corner_inputs("tt", tmp_path)
    weak = circuit_mixer()
    weak.c1, weak.c3 = weak.c1 / 3, weak.c3 / 3
    strong, weak = (twotone.corner_results(model, MODEL_FIGURES, circuit, seeds=300) for model in (circuit_mixer(), weak))
    assert strong["gain_db"] - weak["gain_db"] == pytest.approx(20 * math.log10(3), abs=1e-6)
    assert weak["if_noise_mv"] == pytest.approx(strong["if_noise_mv"] / 3)
    assert strong["turned_codes"] > weak["turned_codes"] > 0


def test_corner_results_add_the_if_compression_to_the_intercept(tmp_path):
    # k G^2 = -0.25 with G = (2/pi) c1 R at the gates, so 4/3 / 0.75 V^2 of EMF into 800 ohm is 3.47 dBm
    write_inputs(tmp_path, "tt")
    model = circuit_mixer()
    model.if_compression_per_v2 = -0.25 / (2 / math.pi * 4e-3 * R_LOAD) ** 2
    result = twotone.corner_results(model, MODEL_FIGURES, twotone.corner_inputs("tt", tmp_path), seeds=10)
    assert result["iip3_dbm"] == pytest.approx(3.468, abs=0.01)
    assert result["gm_iip3_dbm"] == pytest.approx(5.229, abs=1e-3)


def test_dac_offsets_take_the_lo_averaged_if_resistance(tmp_path):
    # A crossing conductance equal to the load and flat over the LO swing halves the IF resistance, and the step with it
    write_inputs(tmp_path, "tt")
    model = circuit_mixer()
    model.crossing_conductance_s = 1 / R_LOAD
    model.crossing_width_v = 100.0
    result = twotone.corner_results(model, MODEL_FIGURES, twotone.corner_inputs("tt", tmp_path), seeds=10)
    assert result["dac_step_mv"] == pytest.approx(STEP * 1e3 / 2, rel=1e-3)


# SFDR AND IF POLE
def test_if_pole_of_a_hand_r_and_c():
    model = ideal_mixer()
    model.load_conductance_s = 1 / 2000
    model.if_capacitance_f = 1e-12
    assert model.if_pole_hz() == pytest.approx(79.577e6, rel=1e-4)
    model.crossing_conductance_s = 1 / 2000
    model.crossing_width_v = 0.05
    assert model.if_pole_hz() > 79.58e6


def test_sfdr_in_the_channel_does_not_follow_the_if_pole(tmp_path):
    write_inputs(tmp_path, "tt")
    wide = circuit_mixer()
    narrow = circuit_mixer()
    narrow.if_capacitance_f = 2e-12
    circuit = twotone.corner_inputs("tt", tmp_path)
    results = [twotone.corner_results(model, MODEL_FIGURES, circuit, seeds=10) for model in (wide, narrow)]
    assert results[0]["sfdr_db"] == pytest.approx(results[1]["sfdr_db"], abs=1e-3)
    assert twotone.CHANNEL_HZ == 1e6


def test_if_noise_against_a_hand_figure():
    # 4 kT 100 ohm at 16 dB is 6.36e-17 V^2/Hz at the source, times the gain of 2.546, in pi/2 of 159 MHz
    model = circuit_mixer()
    density = math.sqrt(4 * 1.3804e-23 * 290 * 100 * 10**1.6) * 2 / math.pi * 4
    assert mixer.if_noise_density(model, 16.0) == pytest.approx(density, rel=1e-3)
    assert mixer.if_noise_rms(model, 16.0) == pytest.approx(density * math.sqrt(math.pi / 2 * 159.15e6), rel=1e-3)


# GAIN TERMS, WORST PRODUCT AND THE BENCH'S CURRENTS
@pytest.mark.parametrize("c3, term_db", [(2e-3, 0.03251), (-2e-3, -0.03263)])
def test_gain_terms_at_a_non_zero_emf(c3, term_db):
    # 0.2 V of EMF gives 0.1 V at the gates, so 1 + 3/4 (c3/c1) 0.01 = 1.00375 or 0.99625
    terms = ideal_mixer(c3=c3, input_gain=0.5).gain_terms_db(0.2)
    assert terms["gm_curvature"] == pytest.approx(term_db, abs=2e-5)
    assert ideal_mixer(c3=c3).gain_terms_db(0.0)["gm_curvature"] == 0.0


def test_twotone_pairs_each_product_with_its_own_tone():
    # A 5 MHz IF pole tilts the spectrum: each IM3 in dBc differs from the other by the load alone
    model = ideal_mixer()
    model.if_capacitance_f = 1 / (2 * math.pi * 5e6 * R_LOAD)
    result = mixer.twotone(model, -20.0)
    gain = {f: abs(model.if_impedance(f)) for f in (1e6, 2e6, 3e6, 4e6)}
    tilt = 20 * math.log10(gain[1e6] / gain[2e6]) - 20 * math.log10(gain[4e6] / gain[3e6])
    assert result["im3_low_dbc"] - result["im3_high_dbc"] == pytest.approx(tilt, abs=0.02)
    assert result["iip3_dbm"] == pytest.approx(-20.0 - result["im3_low_dbc"] / 2, abs=0.01)


@pytest.mark.parametrize("fundamentals, products, expected", [
    ((0.1, 0.2), (1e-3, 4e-3), 10 * math.log10(50)),
    ((0.2, 0.1), (4e-3, 1e-3), 10 * math.log10(50)),
])
def test_worst_intercept_with_unequal_fundamentals(fundamentals, products, expected):
    worst = measure.worst_twotone_iip3_dbm(-30.0, *fundamentals, *products)
    assert worst == pytest.approx(-30.0 + expected)


def test_model_record_counts_the_dpdn_loss():
    model = ideal_mixer(c3=0.0, input_gain=0.8, dpdn_gain=0.7)
    result = mixer.twotone(model, -60.0)
    assert result["gain_db"] == pytest.approx(model.gain_db(), abs=3e-3)
    assert result["gain_db"] == pytest.approx(20 * math.log10(2 / math.pi * 4e-3 * R_LOAD * 0.8 * 0.7), abs=5e-3)


def test_bench_differential_current():
    record = {"i(vifp)": np.array([-3e-4, 1e-4]), "i(vifn)": np.array([1e-4, -3e-4])}
    assert np.allclose(bench.differential_current(record), [2e-4, -2e-4])


def test_bench_load_resistance_of_a_known_resistor(tmp_path, monkeypatch):
    # 2 kohm across the IF carries the test current: +/-20 mV, so 0.5 mS at every LO point
    monkeypatch.setattr(bench, "simulate", lambda name, folder, values: None)
    points = np.linspace(-1, 1, 5)
    swing = bench.TEST_CURRENT * 2000
    (tmp_path / "load_swing.txt").write_text(" i-sweep v(ifp,ifn)\n -1e-4 -0.2\n 0 0\n 1e-4 0.2\n")
    for name, sign in (("load_plus.txt", 1), ("load_minus.txt", -1)):
        rows = "".join(f" {x} {sign * swing}\n" for x in points)
        (tmp_path / name).write_text(" v-sweep v(ifp,ifn)\n" + rows)
    _, conductance, _, _ = bench.load_runs(tmp_path, {})
    assert np.allclose(conductance, 1 / 2000)
