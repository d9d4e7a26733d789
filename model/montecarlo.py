# Monte Carlo of the calibrated bitline differential

import csv
from dataclasses import dataclass

import numpy as np

from . import parameters, simulate

LIMIT_MV = 120.0
NAMES = ["cal_cycles", "cal_fail", "cal_code", "access_calibrated_ns", "bitline_calibrated_mv",
         "replica_calibrated_mv", "resolves_calibrated"]


@dataclass
class Sensitivities:
    """Linear mismatch sensitivities, one entry per device, each for a one-sigma threshold shift.

    cell and replica_cell are relative read current changes, data_offset and
    replica_offset offset changes in mV, and line the line delay change at
    every code in ns (devices by codes). pulse_per_line is the far-cell
    pulse's change per ns of the line's own delay.
    """
    cell: np.ndarray
    replica_cell: np.ndarray
    data_offset: np.ndarray
    replica_offset: np.ndarray
    line: np.ndarray
    pulse_per_line: float

    def sigmas(self):
        return {
            "cell_current_sigma_pct": 100 * float(np.linalg.norm(self.cell)),
            "replica_current_sigma_pct": 100 * float(np.linalg.norm(self.replica_cell)),
            "data_offset_sigma_mv": float(np.linalg.norm(self.data_offset)),
            "replica_offset_sigma_mv": float(np.linalg.norm(self.replica_offset)),
            "line_sigma_ns_max": float(np.max(np.linalg.norm(self.line, axis=0))),
        }


def sample(base, sensitivities, generator):
    """One sample's model figures, and its data amplifier offset in mV."""
    draw = {name: generator.standard_normal(len(getattr(sensitivities, name)))
            for name in ("cell", "replica_cell", "data_offset", "replica_offset", "line")}
    figures = dict(base)
    figures["bitline_slew_mv_per_ns"] *= 1 + float(np.dot(sensitivities.cell, draw["cell"]))
    figures["replica_slew_mv_per_ns"] *= 1 + float(np.dot(sensitivities.replica_cell, draw["replica_cell"]))
    figures["replica_offset_mv"] += float(np.dot(sensitivities.replica_offset, draw["replica_offset"]))
    shift = draw["line"] @ sensitivities.line
    for code in range(parameters.CODES):
        figures[f"pulse_ns_{code}"] += sensitivities.pulse_per_line * float(shift[code])
    return figures, float(np.dot(sensitivities.data_offset, draw["data_offset"]))


def run(folder, base, sensitivities, count, seed, report):
    """Calibrate the model once per sample; the samples and their summary figures."""
    folder.mkdir(parents=True, exist_ok=True)
    simulate.build(folder)
    generator = np.random.default_rng(seed)
    samples = []
    for index in range(count):
        figures, offset = sample(base, sensitivities, generator)
        parameters.write(folder / "model_parameters.txt", figures, [f"Monte Carlo sample {index}, seed {seed}"])
        found = simulate.run(folder, ["+calibrated_only"], NAMES)
        samples.append({"sample": index, "cal_code": int(found["cal_code"]), "cal_fail": int(found["cal_fail"]),
                        "bitline_mv": found["bitline_calibrated_mv"], "replica_mv": found["replica_calibrated_mv"],
                        "data_offset_mv": offset, "access_ns": found["access_calibrated_ns"]})
        if (index + 1) % 100 == 0:
            report(f"Monte Carlo: {index + 1} of {count} samples")
    with open(folder / "samples.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(samples[0]))
        writer.writeheader()
        writer.writerows(samples)
    return samples, summary(samples)


def summary(samples):
    bitline = np.array([item["bitline_mv"] for item in samples])
    margin = bitline - np.abs([item["data_offset_mv"] for item in samples])
    codes = np.array([item["cal_code"] for item in samples])
    figures = {
        "mc_samples": len(samples),
        "mc_cal_fail": sum(item["cal_fail"] for item in samples),
        "mc_code_min": int(codes.min()),
        "mc_code_max": int(codes.max()),
        "mc_bitline_mean_mv": float(bitline.mean()),
        "mc_bitline_sigma_mv": float(bitline.std(ddof=1)),
        "mc_bitline_min_mv": float(bitline.min()),
        "mc_bitline_max_mv": float(bitline.max()),
        "mc_below_limit": int(np.sum(bitline < LIMIT_MV)),
        "mc_margin_min_mv": float(margin.min()),
    }
    for code in range(parameters.CODES):
        chosen = codes == code
        if np.any(chosen):
            figures[f"mc_code{code}_samples"] = int(np.sum(chosen))
            figures[f"mc_code{code}_bitline_min_mv"] = float(bitline[chosen].min())
    return figures
