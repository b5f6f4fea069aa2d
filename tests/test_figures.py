from pathlib import Path

import pytest

from clinicfront.figures import row_table, row_values, step_table, worst
from clinicfront.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "figures"


def test_worst_takes_the_least_margin_in_either_order():
    assert worst([59.5, 61.2, 58.9], 58.5, 61.5) == 61.2
    assert worst([61.2, 58.9, 59.5], 58.5, 61.5) == 61.2
    assert worst([3.3, 3.6, 3.1], None, 6) == 3.6
    assert worst([61.8, 70.0], 50, None) == 61.8
    assert worst([70.0, 61.8], 50, None) == 61.8


def test_worst_past_the_limit_is_the_farthest():
    assert worst([7.0, 9.0, 5.0], None, 6) == 9.0


def test_table_holds_each_corner_and_the_worst_sample():
    lines = row_table(CASES, CASES / "limits.toml").splitlines()
    assert lines[2] == "| gain | 58.5 to 61.5 | dB | 59.5 | 61.2 | 58.9 | extracted |"
    assert lines[3] == "| noise | at most 6 | uVrms | 3.3 | 3.1 | 3.6 | extracted |"
    assert lines[4] == "| cmrr | at least 50 | dB | 61.8 |  |  | extracted |"


def test_row_values_reads_every_corner():
    assert row_values(CASES, "trim_code") == {"tt": 114.0, "ss_cold": 102.0, "ff_hot": 80.0}


def test_a_missing_row_or_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        row_values(CASES, "power")
    with pytest.raises(MeasureError):
        row_table(tmp_path, CASES / "limits.toml")


def test_step_table_gives_each_step_worst_over_temperature():
    lines = step_table(CASES.parent / "steps").splitlines()
    assert lines[2] == "| 42 dB | 41.6, 41.59, 41.58 | 40, 39, 38 | 2, 3, 4 | 3.6, 3.6, 3.6 |"
    assert lines[5] == "| 60 dB | 59.5, 59.49, 59.48 | 19, 18, 17 | 4, 5, 6 | 3.6, 3.6, 3.6 |"


def test_step_table_refuses_a_missing_step(tmp_path):
    (tmp_path / "spec").mkdir()
    text = (CASES.parent / "steps" / "spec" / "values.csv").read_text()
    kept = [line for line in text.splitlines() if "gain_48" not in line]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError):
        step_table(tmp_path)
