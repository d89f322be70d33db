import pytest

from sugel import amp


def run(preset, error, amplitude=0.5):
    return {"preset": preset, "error": error * 1e-3, "amplitude": amplitude}


def test_next_ctrl_steps_toward_the_error_and_then_by_secant():
    assert amp.next_ctrl([run(0.50, 2.0)]) == pytest.approx(0.50 + amp.FIRST_STEP)
    assert amp.next_ctrl([run(0.50, -2.0)]) == pytest.approx(0.50 - amp.FIRST_STEP)
    # 0.5 V per volt of ctrl, so 4 mV of error is 8 mV of ctrl
    assert amp.next_ctrl([run(0.50, 2.0), run(0.55, -23.0)]) == pytest.approx(0.504)


def test_next_ctrl_asks_for_current_when_the_tank_is_dead():
    runs = [run(0.5, 0.0, amplitude=0.01)]
    assert amp.next_ctrl(runs) == pytest.approx(0.5 - 2 * amp.FIRST_STEP)
