import math

import pytest

from aresize import loop


# AGAINST THE CLOSED FORMS
def test_wide_second_pole_gives_a_first_order_rise():
    # With the second pole far out the loop closes at fu, so the rise is ln(9) / (2 pi fu)
    rise, overshoot, _ = loop.two_pole_step(1e6, 89.9)
    assert rise == pytest.approx(math.log(9) / (2 * math.pi * 1e6) * 1e9, rel=0.01)
    assert overshoot == 0


def test_underdamped_overshoot_follows_the_damping():
    _, overshoot, damping = loop.two_pole_step(1e6, 45)
    assert damping < 1
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), rel=0.01)


def test_rise_scales_with_the_unity_gain_frequency():
    slow, _, _ = loop.two_pole_step(733.08e3, 81.807)
    fast, _, _ = loop.two_pole_step(2 * 733.08e3, 81.807)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


@pytest.mark.parametrize("unity_hz, margin_deg", [(0, 60), (1e6, 0), (1e6, 90), (-1e6, 60)])
def test_impossible_loops_fail(unity_hz, margin_deg):
    with pytest.raises(ValueError):
        loop.two_pole_step(unity_hz, margin_deg)


def test_cli_refuses_a_margin_past_90(capsys):
    assert loop.main(["733", "95"]) == 2
    assert "between 0 and 90" in capsys.readouterr().err
