import pytest

from sugel import amp


def run(preset, slope, held, amplitude=0.5):
    return {"preset": preset, "slope": slope * 1e6, "pk_held": held, "amplitude": amplitude}


def test_next_ctrl_brackets_zero_slope():
    runs = [run(0.50, 1.0, False), run(0.55, -3.0, True)]
    assert amp.next_ctrl(runs) == pytest.approx(0.5125)


def test_next_ctrl_leaves_out_the_run_with_pk_from_rest():
    # the first run rises at 0.489 V, the held runs fall there, so zero slope lies lower
    runs = [run(0.489, 0.11, False), run(0.539, -2.64, True), run(0.491, -0.26, True)]
    step = amp.next_ctrl(runs)
    gain = (-0.26 + 2.64) / (0.491 - 0.539)
    assert step == pytest.approx(0.491 + 0.26 / gain, abs=1e-9)
    assert step < 0.489


def test_next_ctrl_asks_for_current_when_the_tank_is_dead():
    runs = [run(0.5, 0.0, False, amplitude=0.01)]
    assert amp.next_ctrl(runs) == pytest.approx(0.5 - 2 * amp.FIRST_STEP)
