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


# ONE 0 DB CROSSING
def gain_file(tmp_path, frequencies, gains):
    path = tmp_path / "loop_gain.txt"
    path.write_text("".join(f" {frequency:.8e}  {gain:.8e} \n" for frequency, gain in zip(frequencies, gains)))
    return path


def test_one_crossing_is_found_between_its_points(tmp_path):
    path = gain_file(tmp_path, [1e5, 1e6, 2e6, 4e6], [20.0, 6.0, -2.0, -14.0])
    assert loop.check(path) == pytest.approx(1e6 + 1e6 * 6.0 / 8.0)


@pytest.mark.parametrize("gains, count", [([20.0, -1.0, 3.0, -14.0], 3), ([20.0, 6.0, 2.0, 1.0], 0)])
def test_more_crossings_than_one_or_none_void_the_run(tmp_path, capsys, gains, count):
    path = gain_file(tmp_path, [1e5, 1e6, 2e6, 4e6], gains)
    with pytest.raises(loop.LoopError, match=f"crosses 0 dB {count} times"):
        loop.check(path)
    assert loop.main(["check", str(path)]) == 1
    assert "mean nothing" in capsys.readouterr().err


def test_missing_or_garbled_gain_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="not found"):
        loop.check(tmp_path / "absent.txt")
    path = tmp_path / "loop_gain.txt"
    path.write_text("* not a table\n1 2\n")
    with pytest.raises(loop.LoopError, match="not a table"):
        loop.check(path)
    path.write_text("1e5 20\n")
    with pytest.raises(loop.LoopError, match="not a sweep"):
        loop.check(path)


def test_falling_frequencies_fail():
    with pytest.raises(loop.LoopError, match="do not rise"):
        loop.crossings([1e6, 1e5], [3.0, -3.0])
