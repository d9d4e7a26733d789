"""Input-referred noise from a .noise spectrum"""
import math
import os
import sys

import numpy as np

from measure.wrdata import MeasureError, read_columns

SPOT_HZ = 100e6


def spectrum(path):
    """Return frequency and noise density from a wrdata file of one spectrum."""
    ((frequency, density),) = read_columns(path, 1)
    frequency, density = np.asarray(frequency), np.asarray(density)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    if np.any(density <= 0):
        raise MeasureError(f"{path}: a noise density is not positive")
    return frequency, density


def integrated(frequency, density):
    """Return the rms noise over the whole spectrum.

    The power density is integrated against log frequency, which is exact for
    white and 1/f spectra between the points of a logarithmic sweep.
    """
    power = density ** 2 * frequency
    steps = np.diff(np.log(frequency))
    return math.sqrt(float(np.sum(steps * (power[1:] + power[:-1]) / 2)))


def spot(frequency, density, at):
    """Return the density at one frequency, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return math.exp(np.interp(math.log(at), np.log(frequency), np.log(density)))


def figures(folder):
    """Return the noise figures of one sense_noise run."""
    frequency, input_density = spectrum(os.path.join(folder, "input_noise.txt"))
    output_frequency, output_density = spectrum(os.path.join(folder, "output_noise.txt"))
    if len(output_frequency) != len(frequency) or np.any(output_frequency != frequency):
        raise MeasureError("the input and output spectra have different frequencies")
    return {
        "input_noise_mv": integrated(frequency, input_density) * 1e3,
        "input_noise_density_nv": spot(frequency, input_density, SPOT_HZ) * 1e9,
        "transconductance_ms": spot(frequency, output_density / input_density, SPOT_HZ),
        "band_low_hz": frequency[0],
        "band_high_hz": frequency[-1],
    }


def main(argv):
    """Print the noise figures that benches/sense_noise.sp leaves in its folder."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        values = figures(folder)
    except MeasureError as error:
        print(f"sense_noise: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
