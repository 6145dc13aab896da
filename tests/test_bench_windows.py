import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import measure
import scripts

ROOT = Path(__file__).parents[1]
LO = 913e6
RF = 915e6
IF = 2e6
VDD = 1.8


def load(name):
    return scripts.load(f"benches/{name}.py")


def write_record(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(name, folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": ""})
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return result.returncode, figures, result.stderr


# CONVERSION: LO-PERIOD AVERAGE
def test_lo_average_nulls_the_lo_and_keeps_the_if_tone():
    conversion = load("conversion_post")
    t = np.linspace(0.0, 1.2e-6, 600001)
    tone = 0.02 * np.cos(2 * math.pi * IF * t + 0.4)
    feedthrough = 0.3 * np.sign(np.sin(2 * math.pi * LO * t)) + 0.01 * np.cos(2 * math.pi * 2 * LO * t)
    span = (0.1e-6, 0.1e-6 + conversion.PERIOD)

    grid, averaged = conversion.lo_averaged(t, tone + feedthrough, *span)
    assert abs(abs(measure.tone_amplitude(grid, averaged, IF, *span)) - 0.02) < 2e-5


def test_lo_average_refuses_a_window_at_the_record_start():
    conversion = load("conversion_post")
    t = np.linspace(0.0, 1e-6, 10001)
    with pytest.raises(ValueError):
        conversion.lo_averaged(t, np.zeros_like(t), 0.5e-9, 0.5e-6)


# OFFSET: TWO WINDOWS HALF AN IF PERIOD APART
@pytest.mark.parametrize("phase", [0.0, 1.1, 2.7])
def test_trimmed_windows_cancel_the_residual_tone(phase):
    offset = load("offset_post")
    t = np.linspace(0.0, 1.375e-6, 275001)
    level = 0.3e-3
    x = level + 0.6e-3 * np.cos(2 * math.pi * IF * t + phase) + 0.05 * np.sign(np.sin(2 * math.pi * LO * t))
    span = offset.TRIMMED_PERIODS / LO
    start = offset.TRIMMED_START
    early = measure.mean_value(t, x, start, start + span)
    late = measure.mean_value(t, x, start + 0.5 / IF, start + 0.5 / IF + span)
    assert abs((early + late) / 2 - level) < 5e-6


# SEARCH: FIRST TWO DECISIONS
def search_record(crossed):
    """Both searches with the IF at +19/-13 mV and -19/+13 mV at the strobes, bits kept right or crossed."""
    t = np.linspace(0.0, 1.5e-6, 15001)
    difference = np.select([t < 550e-9, t < 800e-9, t < 1350e-9], [19e-3, -13e-3, -19e-3], 13e-3)
    enable = ((t > 48e-9) & (t < 701e-9)) | (t > 848e-9)
    right_t5 = (t > 505e-9) & (t < 701e-9)
    right_t4 = t > 1405e-9
    if crossed:
        t5 = t > 1305e-9
        t4 = (t > 605e-9) & (t < 701e-9)
    else:
        t5, t4 = right_t5, right_t4
    return {"time": t, "v(ifp)": 1.2 + difference / 2, "v(ifn)": 1.2 - difference / 2, "v(en)": VDD * enable,
            "v(clk)": np.zeros_like(t), "v(cmp)": np.zeros_like(t), "v(t5)": VDD * t5, "v(t4)": VDD * t4}


def test_search_counts_no_wrong_decision_on_a_right_search(tmp_path):
    write_record(tmp_path / "search.txt", search_record(crossed=False))
    status, figures, error = run_post("search_post", tmp_path)
    assert status == 0, error
    assert figures["wrong_decisions"] == 0
    assert figures["plus_t5_kept"] == 1 and figures["minus_t4_kept"] == 1


def test_search_counts_every_decision_of_a_crossed_comparator(tmp_path):
    write_record(tmp_path / "search.txt", search_record(crossed=True))
    status, figures, error = run_post("search_post", tmp_path)
    assert status == 0, error
    assert figures["wrong_decisions"] == 4


def test_search_refuses_an_if_too_close_to_zero(tmp_path):
    record = search_record(crossed=False)
    record["v(ifp)"] = record["v(ifn)"] + 0.5e-3
    write_record(tmp_path / "search.txt", record)
    status, figures, _ = run_post("search_post", tmp_path)
    assert status != 0 and "wrong_decisions" not in figures


def test_search_refuses_a_missing_second_enable(tmp_path):
    record = search_record(crossed=False)
    record["v(en)"] = np.where(record["time"] > 48e-9, VDD, 0.0)
    write_record(tmp_path / "search.txt", record)
    status, figures, _ = run_post("search_post", tmp_path)
    assert status != 0 and "wrong_decisions" not in figures
