"""Known-answer tests of the noise measurement"""
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


def sweep(low, high, per_decade=20):
    """Return a logarithmic sweep as ngspice's dec steps it."""
    count = int(round(math.log10(high / low) * per_decade)) + 1
    return low * 10 ** (np.arange(count) / per_decade)


def write_spectrum(path, frequency, density):
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequency, density)))


def write_run(folder, frequency, input_density, output_density):
    write_spectrum(folder / "input_noise.txt", frequency, input_density)
    write_spectrum(folder / "output_noise.txt", frequency, output_density)


def test_white_spectrum():
    print("noise: 10 nV/rtHz from 1 kHz to 1 GHz gives 0.316 mV")
    frequency = sweep(1e3, 1e9)
    density = np.full(frequency.size, 10e-9)
    expected = 10e-9 * math.sqrt(1e9 - 1e3)
    assert noise.integrated(frequency, density) == pytest.approx(expected, rel=2e-3)


def test_flicker_spectrum():
    print("noise: 1/f with 1 uV/rtHz at 1 Hz over six decades")
    frequency = sweep(1e3, 1e9)
    density = 1e-6 / np.sqrt(frequency)
    expected = 1e-6 * math.sqrt(math.log(1e6))
    assert noise.integrated(frequency, density) == pytest.approx(expected, rel=1e-6)


def test_spot_and_gain(tmp_path):
    print("noise: spot density and gain at 100 MHz, output twice the input")
    frequency = sweep(1e3, 1e9)
    input_density = np.where(frequency < 1e8, 40e-9, 20e-9)
    input_density[frequency == pytest.approx(1e8)] = 20e-9
    write_run(tmp_path, frequency, input_density, 2 * input_density)
    figures = noise.figures(tmp_path)
    assert figures["input_noise_density_nv"] == pytest.approx(20, rel=1e-3)
    assert figures["transconductance_ms"] == pytest.approx(2, rel=1e-3)
    assert figures["band_low_hz"] == pytest.approx(1e3)
    assert figures["band_high_hz"] == pytest.approx(1e9)


def test_missing_output(tmp_path):
    print("noise: a run without its output spectrum fails")
    frequency = sweep(1e3, 1e9)
    write_spectrum(tmp_path / "input_noise.txt", frequency, np.full(frequency.size, 1e-8))
    with pytest.raises(MeasureError):
        noise.figures(tmp_path)
    assert noise.main(["noise", str(tmp_path)]) == 1


def test_garbled_spectra(tmp_path):
    print("noise: garbled, falling, zero and mismatched spectra fail")
    frequency = sweep(1e3, 1e9)
    density = np.full(frequency.size, 1e-8)

    write_run(tmp_path, frequency, density, density)
    text = (tmp_path / "input_noise.txt").read_text().split("\n")
    text[5] = " 1.0e+04  nan"
    (tmp_path / "input_noise.txt").write_text("\n".join(text))
    with pytest.raises(MeasureError):
        noise.figures(tmp_path)

    write_run(tmp_path, frequency[::-1], density, density)
    with pytest.raises(MeasureError):
        noise.figures(tmp_path)

    zero = density.copy()
    zero[3] = 0
    write_run(tmp_path, frequency, zero, density)
    with pytest.raises(MeasureError):
        noise.figures(tmp_path)

    write_run(tmp_path, frequency, density, density)
    write_spectrum(tmp_path / "output_noise.txt", frequency * 1.01, density)
    with pytest.raises(MeasureError):
        noise.figures(tmp_path)


def test_spot_outside_band():
    print("noise: a spot frequency outside the sweep fails")
    frequency = sweep(1e3, 1e7)
    with pytest.raises(MeasureError):
        noise.spot(frequency, np.full(frequency.size, 1e-8), 1e8)


def test_resistor_divider_in_ngspice(tmp_path):
    print("ngspice: divider with one noisy 10 kOhm resistor, sqrt(4kTR) input-referred")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH")
    run = subprocess.run([ngspice, "-b", str(CASES / "noise_resistor.sp")], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = noise.figures(tmp_path)
    density = math.sqrt(4 * BOLTZMANN * (27 + 273.15) * 10e3)
    assert figures["input_noise_density_nv"] == pytest.approx(density * 1e9, rel=0.01)
    assert figures["input_noise_mv"] == pytest.approx(density * math.sqrt(1e9 - 1e3) * 1e3, rel=0.01)
    assert figures["transconductance_ms"] == pytest.approx(0.5, rel=0.01)
