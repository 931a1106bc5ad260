import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from imacal import filter_model  # noqa: E402

LOG = "run.log"
AMPLIFIERS = ("a1", "b1", "a2", "b2", "f")
FIGURES = ("amplifier_band_uv", "amplifier_wide_uv")
KELVIN_AT_ZERO_C = 273.15


class NoiseError(ValueError):
    pass


def read_figures(path):
    """The deck's noise figures in uV, each printed once as name = number."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror or error}") from error
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise NoiseError(f"{path}: {name} is printed {len(found)} times, once needed")
        try:
            value = float(found[0])
        except ValueError:
            raise NoiseError(f"{path}: {name} = {found[0]!r} is not a number") from None
        if not np.isfinite(value) or value < 0:
            raise NoiseError(f"{path}: {name} = {value} is no noise")
        figures[name] = value
    return figures


def estimate(figures, celsius, model=None):
    """In-band noise at vf in uV rms: kT/C, and each amplifier's slow and fast noise, as root sums. Every
    amplifier is taken to have the follower's noise in every phase."""
    model = model or filter_model.FrameModel(filter_model.capacitors())
    band = np.linspace(0, filter_model.BAND_EDGE, 257)
    amplifier_power = 0.0
    for amplifier in AMPLIFIERS:
        # Slow noise reaches vf at most at the largest gain in band; the rest is a new value each frame.
        slow_gain = np.max(np.abs(model.amplifier_slow_gain(amplifier, band)))
        amplifier_power += (figures["amplifier_band_uv"] * slow_gain) ** 2
        for name, phase in filter_model.AMPLIFIER_NOISE:
            if name == amplifier:
                gains = lambda frequency, phase=phase: model.amplifier_gain(amplifier, phase, frequency)  # noqa: E731
                amplifier_power += figures["amplifier_wide_uv"] ** 2 * model.in_band_power(gains)
    ktc = model.ktc_uv(celsius + KELVIN_AT_ZERO_C)
    return ktc, np.sqrt(amplifier_power), np.sqrt(ktc ** 2 + amplifier_power)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or temperature is None:
        print("SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    try:
        ktc, amplifiers, total = estimate(read_figures(Path(folder) / LOG), float(temperature))
    except (NoiseError, filter_model.ModelError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"ktc_uv = {ktc:.2f}")
    print(f"amplifier_uv = {amplifiers:.2f}")
    print(f"noise_uv = {total:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
