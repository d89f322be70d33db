import numpy as np
import pytest

from sugel import loop, point


@pytest.mark.parametrize("text, value", [("31", 31), ("32", 32), ("31.0", 31), ("32.0", 32)])
def test_ndiv_accepts_both_channels(text, value):
    assert point.parse_ndiv(text) == value


@pytest.mark.parametrize("text", [None, "", "30", "33", "31.5", "sixty", "-32"])
def test_ndiv_rejects_anything_else(text):
    with pytest.raises(point.BenchError):
        point.parse_ndiv(text)


def test_point_from_env_needs_every_variable(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    env = dict(SIGNOFF_CORNER="typical", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27",
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_NDIV="32")
    here = point.point_from_env(env)
    assert here.ndiv == 32 and here.vdd == 1.2 and here.netlist == [str(netlist)]
    for key in env:
        broken = dict(env)
        del broken[key]
        with pytest.raises(point.BenchError):
            point.point_from_env(broken)
    missing = dict(env, SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    with pytest.raises(point.BenchError):
        point.point_from_env(missing)


def pwl_pairs(text):
    values = [float(x) for x in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_edges_are_centred_and_high_for_half_a_period():
    time, level = pwl_pairs(loop.reference_pwl([1e-9, 6e-9], 1.2))
    rising = time[1:][(level[:-1] == 0) & (level[1:] == 1.2)]
    falling = time[1:][(level[:-1] == 1.2) & (level[1:] == 0)]
    starts = time[:-1][(level[:-1] == 0) & (level[1:] == 1.2)]
    assert np.allclose((starts + rising) / 2, [1e-9, 6e-9], rtol=1e-6, atol=1e-15)
    assert np.allclose(falling - rising, [loop.TREF / 2] * 2, rtol=1e-6, atol=1e-15)
    assert np.all(np.diff(time) > 0)


def test_reference_pulse_of_its_own_width():
    time, level = pwl_pairs(loop.reference_pwl([1e-9, (4e-9, 1e-9), 6e-9], 1.2))
    highs = time[1:][(level[:-1] == 0) & (level[1:] == 1.2)]
    lows = time[1:][(level[:-1] == 1.2) & (level[1:] == 0)]
    assert np.allclose(lows - highs, [2.5e-9, 1e-9, 2.5e-9], rtol=1e-6, atol=1e-15)


def test_overlapping_reference_edges_fail():
    with pytest.raises(point.BenchError):
        loop.reference_pwl([1e-9, 2e-9], 1.2)


def test_code_bits_msb_first():
    assert loop.code_bits(13) == [0, 1, 1, 0, 1]
    assert loop.code_bits(16) == [1, 0, 0, 0, 0]
    with pytest.raises(point.BenchError):
        loop.code_bits(32)


def test_behavioural_swap_touches_instances_only():
    text = loop.pll_text({"divider": {"t_edge": 3e-11}})
    assert "divider_behav t_edge=3e-11" in text
    assert "* feedback divider" in text
    assert loop.pll_text().count(" vco\n") == 1


def load_bias_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "benches" / "bias_drift.py"
    spec = importlib.util.spec_from_file_location("bias_drift", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bias_bench_reads_rp_from_the_lpf_cell(tmp_path):
    bench = load_bias_bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nxr_p VP vref VSS rppd w=9u l=9u\n.ends other\n"
                       ".subckt lpf VDD VSS VP VI\nxr_p VP vref VSS rppd w=1u l=38.7u\n"
                       ".ends lpf\n")
    assert bench.rp_geometry(netlist) == "w=1u l=38.7u"
    netlist.write_text(".subckt lpf VDD VSS VP VI\nxr_x VP vref VSS rppd w=1u l=38.7u\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.rp_geometry(netlist)


def test_bias_bench_refuses_a_run_at_another_temperature():
    bench = load_bias_bench()
    bench.check_temp("Doing analysis at TEMP = 125.000000 and TNOM = 27", 125)
    with pytest.raises(bench.BenchError):
        bench.check_temp("Doing analysis at TEMP = 27.000000 and TNOM = 27", 125)
    with pytest.raises(bench.BenchError):
        bench.check_temp("no analysis line", -40)
