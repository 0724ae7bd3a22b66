import argparse
import math
import os
import sys
from pathlib import Path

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


# LOOP GAIN OF A BENCH
class LoopError(Exception):
    pass


def read_gain(path):
    """(frequencies, loop gain in dB) from ngspice's wrdata of one vector: a frequency and a value a line."""
    path = Path(path)
    if not path.exists():
        raise LoopError(f"{path} not found; the loop bench must write its gain there")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path}: not a table of frequency and gain ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: holds {data.shape[0]} points of {data.shape[1]} columns, not a sweep of the gain")
    return data[:, 0], data[:, 1]


def crossings(frequencies, gain_db):
    """Frequencies where the loop gain falls or rises through 0 dB, from a sweep in rising frequency."""
    if np.any(np.diff(frequencies) <= 0):
        raise LoopError("the sweep's frequencies do not rise")
    found = []
    for index in np.flatnonzero(np.sign(gain_db[:-1]) != np.sign(gain_db[1:])):
        low, high = gain_db[index], gain_db[index + 1]
        found.append(float(frequencies[index] + (frequencies[index + 1] - frequencies[index]) * low / (low - high)))
    return found


def check(path):
    """The one frequency where the loop gain crosses 0 dB; more than one, or none, voids the run."""
    found = crossings(*read_gain(path))
    if len(found) != 1:
        shown = ", ".join(f"{frequency:.4g} Hz" for frequency in found) or "none"
        raise LoopError(f"{path}: the loop gain crosses 0 dB {len(found)} times ({shown}), so its unity-gain "
                        "frequency and margin mean nothing")
    return found[0]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["check"]:
        parser = argparse.ArgumentParser(prog="python3 -m aresize.loop check",
                                         description="void a loop bench whose gain crosses 0 dB more than once")
        parser.add_argument("gain", nargs="?", help="wrdata of loop_db (default: $SIGNOFF_DIR/loop_gain.txt)")
        arguments = parser.parse_args(argv[1:])
        path = arguments.gain or Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop_gain.txt"
        try:
            frequency = check(path)
        except LoopError as error:
            print(f"loop: {error}", file=sys.stderr)
            return 1
        print(f"loop: one 0 dB crossing, at {frequency / 1e3:.2f} kHz")
        return 0

    parser = argparse.ArgumentParser(prog="python3 -m aresize.loop",
                                     description="step response of a two-pole loop closed at unity gain")
    parser.add_argument("unity_khz", type=float)
    parser.add_argument("margin_deg", type=float)
    arguments = parser.parse_args(argv)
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
