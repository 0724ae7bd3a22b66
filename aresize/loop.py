import argparse
import math
import sys

import numpy as np
from scipy import signal


def two_pole_step(unity_hz, margin_deg):
    """(10 to 90% rise in ns, overshoot in %, damping) of T = K / (s (1 + s/p)) closed at unity gain.

    The second pole p is placed to leave the given phase margin at the unity-gain frequency, and K to put the
    crossing there.
    """
    if not unity_hz > 0 or not 0 < margin_deg < 90:
        raise ValueError("the unity-gain frequency must be positive and the margin between 0 and 90 degrees")
    unity = 2 * math.pi * unity_hz
    pole = unity / math.tan(math.radians(90 - margin_deg))
    gain = unity * math.sqrt(1 + (unity / pole) ** 2)
    time = np.linspace(0, 60 / unity, 60001)
    _, response = signal.step(signal.lti([pole * gain], [1, pole, pole * gain]), T=time)
    rising = np.maximum.accumulate(response)
    rise = np.interp(0.9, rising, time) - np.interp(0.1, rising, time)
    return rise * 1e9, max(0.0, (response.max() - 1) * 100), pole / (2 * math.sqrt(pole * gain))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aresize.loop",
                                     description="step response of a two-pole loop closed at unity gain")
    parser.add_argument("unity_khz", type=float)
    parser.add_argument("margin_deg", type=float)
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        rise, overshoot, damping = two_pole_step(arguments.unity_khz * 1e3, arguments.margin_deg)
    except ValueError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 2
    print(f"rise_ns = {rise:.1f}")
    print(f"overshoot_pct = {overshoot:.2f}")
    print(f"damping = {damping:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
