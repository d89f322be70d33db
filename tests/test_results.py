import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_channels_in_order(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           "bandwidth,slow ndiv=32,4.13,MHz,schematic\n"
                           "bandwidth,slow ndiv=31,4.08,MHz,schematic\n")
    values = results.read_values(path)
    assert results.cell_text(values["bandwidth", "slow"]) == "4.08 / 4.13"


def test_samples_as_bounds_with_mean_and_sigma(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                           'static_phase_error,"slow, 3sigma of 16 samples",-0.5,ps,schematic\n'
                           'static_phase_error,"slow, 3sigma of 16 samples",-44.5,ps,schematic\n')
    values = results.read_values(path)
    text = results.cell_text(values["static_phase_error", "slow"], samples=True)
    assert text == "-44.5 to -0.5 (mean -22.5, sigma 7.33, 16 samples)"


def test_sampled_row_without_bounds_fails():
    with pytest.raises(results.ResultsError):
        results.cell_text([("3sigma of 16 samples", -1.0)], samples=True)


def test_unknown_corner_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nbandwidth,nokit ndiv=31,4.0,MHz,x\n")
    with pytest.raises(results.ResultsError, match="unknown place"):
        results.read_values(path)


def test_garbled_value_fails(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\nbandwidth,fast ndiv=31,four,MHz,x\n")
    with pytest.raises(results.ResultsError, match="four"):
        results.read_values(path)


def test_missing_columns_fail(tmp_path):
    path = write(tmp_path, "name,value\nbandwidth,4.0\n")
    with pytest.raises(results.ResultsError, match="columns"):
        results.read_values(path)


def test_every_locked_row_has_a_limit():
    for row in results.rows_of(ROOT / "signoff" / "sugel.toml"):
        assert results.limit_text(row)
