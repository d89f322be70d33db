import numpy as np
import pytest

from sugel import amp
from sugel.measure import MeasureError
from sugel.spice import SimulationError

NODES = ("tp", "tn", "xvco.xamp.ctrl", "xvco.xamp.pk", "xvco.xamp.rpk")


def write_record(path, time, columns):
    rows = [" ".join(f"{t:.6e} {value[k]:.6e}" for value in columns) for k, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def record(tmp_path, pk_offset=0.004, amplitude=0.25):
    time = np.linspace(0, 12e-9, 1201)
    swing = amplitude * np.sin(2 * np.pi * 6.4e9 * time)
    columns = [1.2 + swing, 1.2 - swing, np.full_like(time, 0.45),
               np.full_like(time, 0.40 + pk_offset), np.full_like(time, 0.40)]
    path = tmp_path / "loop.txt"
    write_record(path, time, columns)
    return path


def test_loop_error_reads_error_and_amplitude(tmp_path):
    figures = amp.loop_error(record(tmp_path), NODES)
    assert figures["error"] == pytest.approx(0.004, abs=1e-6)
    assert figures["ctrl"] == pytest.approx(0.45)
    assert figures["amplitude"] == pytest.approx(0.5, rel=0.01)


def test_loop_error_sign_follows_pk(tmp_path):
    assert amp.loop_error(record(tmp_path, pk_offset=-0.01), NODES)["error"] < 0


def test_loop_error_rejects_a_short_record(tmp_path):
    path = tmp_path / "loop.txt"
    write_record(path, np.linspace(0, 1e-9, 5), [np.zeros(5)] * 5)
    with pytest.raises(SimulationError):
        amp.loop_error(path, NODES)


def test_loop_error_rejects_a_garbled_record(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("0 1 2\n")
    with pytest.raises(MeasureError):
        amp.loop_error(path, NODES)


def test_amplifier_offset_interpolates_zero_current():
    step = amp.OFFSET_STEP
    # current falls linearly through zero at +2 mV
    log = f"offset_current0 = {2e-6 * (step + 0.002):.6e}\noffset_current1 = {-2e-6 * (step - 0.002):.6e}\n"
    assert amp.amplifier_offset(log) == pytest.approx(0.002, abs=1e-5)


def test_amplifier_offset_needs_both_points():
    with pytest.raises(SimulationError):
        amp.amplifier_offset("offset_current0 = 1e-6\n")


def test_amplifier_offset_needs_a_response():
    with pytest.raises(SimulationError):
        amp.amplifier_offset("offset_current0 = 1e-6\noffset_current1 = 1e-6\n")


def test_next_ctrl_asks_for_current_when_the_tank_is_still():
    runs = [{"preset": 0.5, "error": -0.1, "amplitude": 0.0}]
    assert amp.next_ctrl(runs) == pytest.approx(0.5 - 2 * amp.FIRST_STEP)


def test_next_ctrl_first_step_follows_the_error():
    assert amp.next_ctrl([{"preset": 0.5, "error": 0.01, "amplitude": 0.5}]) > 0.5
    assert amp.next_ctrl([{"preset": 0.5, "error": -0.01, "amplitude": 0.5}]) < 0.5


def test_next_ctrl_secant_lands_on_zero_error():
    runs = [{"preset": 0.40, "error": 0.02, "amplitude": 0.5},
            {"preset": 0.50, "error": -0.02, "amplitude": 0.5}]
    assert amp.next_ctrl(runs) == pytest.approx(0.45)


def test_next_ctrl_rejects_an_error_that_rises_with_ctrl():
    runs = [{"preset": 0.40, "error": -0.02, "amplitude": 0.5},
            {"preset": 0.50, "error": 0.02, "amplitude": 0.5}]
    with pytest.raises(SimulationError):
        amp.next_ctrl(runs)


def test_preset_lines():
    lines = amp.Preset(0.41, 0.36).lines("xpll.xvco.xamp")
    assert lines == [".ic v(xpll.xvco.xamp.ctrl)=0.41000 v(xpll.xvco.xamp.pk)=0.36000"]
    assert amp.preset_lines(None) == []
