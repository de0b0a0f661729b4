import pytest

from tools import datasheet

VALUES = """row,where,value,unit,netlist
model_frequency,tt,0.16,%,extracted
model_frequency,slow_cold,0.32,%,extracted
frequency,fast_hot,7.05,MHz,extracted
"""


def test_values_and_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = datasheet.read_values(path)
    assert values[("model_frequency", "slow_cold")][0][0] == 0.32
    limits = {"model_frequency": ("at most 1", "%", "model"), "frequency": ("at least 6.86", "MHz", "trim")}
    text = datasheet.tables(values, limits, [], [])
    row = [line for line in text.splitlines() if line.startswith("| model_frequency")][0]
    # corners in order tt, slow_cold, fast_hot
    assert [cell.strip() for cell in row.split("|")[5:8]] == ["0.16", "0.32", ""]


@pytest.mark.parametrize("text", ["", "row,where\nx,tt\n", VALUES.replace("0.32", "n/a")])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_missing_run_fails(tmp_path):
    assert datasheet.main(["--run", str(tmp_path), "--out", str(tmp_path / "out.md")]) == 1
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_samples(tmp_path)


def test_trim_log_without_tester_line_fails(tmp_path):
    run = tmp_path / "trim" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("codes: 1000 1000 1000 1000\nfreq_mhz = 7\n")
    with pytest.raises(datasheet.DatasheetError, match="no tester"):
        datasheet.trim_samples(tmp_path)
