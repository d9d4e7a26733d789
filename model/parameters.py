# Model parameter file

import math
import re

CODES = 16

# Figures the model reads, in the order they are written, with their units
FIGURES = (
    [("clk_to_wordline_ns", "clk 50% to the far wordline's 50% rise")]
    + [(f"pulse_ns_{code}", f"far-cell wordline pulse at 50% with code {code}") for code in range(CODES)]
    + [
        ("wordline_off_to_sae_ns", "far wordline 50% fall to sae 50% rise"),
        ("bitline_slew_mv_per_ns", "data bitline differential at sae over the pulse"),
        ("replica_slew_mv_per_ns", "rbl drop at sae over the pulse"),
        ("reference_gap_mv", "rbl precharge less rblb at sae, about the 150 mV of vref"),
        ("offset_sigma_mv", "data amplifier offset sigma"),
        ("offset_multiple", "offset sigmas a read needs, as in the read-failure criterion"),
        ("replica_offset_mv", "rblb less rbl at which the replica amplifier turns"),
        ("decision_ns", "data amplifier, sae 50% to its latch at half the supply, at decision_reference_mv"),
        ("decision_tau_ns", "data amplifier regeneration time constant"),
        ("decision_reference_mv", "differential at which decision_ns is given"),
        ("replica_decision_ns", "replica amplifier, sae 50% to resolved 50%"),
        ("output_ns", "data amplifier latch at half the supply to dout 50% into 10 fF"),
    ]
)
NAMES = [name for name, _ in FIGURES]

# Fixed by the specification, not measured
OFFSET_MULTIPLE = 4.0
DECISION_REFERENCE_MV = 100.0

LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s*$")


class ParameterError(ValueError):
    pass


def write(path, figures, header=()):
    """Write every figure as a 'name value' line, after comment lines."""
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    lines = [f"# {line}" for line in header]
    for name in NAMES:
        value = float(figures[name])
        if not math.isfinite(value):
            raise ParameterError(f"{name} is not finite")
        lines.append(f"{name} {value:.6g}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read(path):
    """Read a parameter file back; a missing, repeated, unknown or garbled line raises."""
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            match = LINE.match(line)
            if not match:
                raise ParameterError(f"{path}:{number}: not a 'name value' line: {line.strip()}")
            name, text = match.groups()
            if name not in NAMES:
                raise ParameterError(f"{path}:{number}: unknown figure {name}")
            if name in figures:
                raise ParameterError(f"{path}:{number}: {name} appears twice")
            try:
                value = float(text)
            except ValueError:
                raise ParameterError(f"{path}:{number}: {name} has no number: {text}") from None
            if not math.isfinite(value):
                raise ParameterError(f"{path}:{number}: {name} is not finite")
            figures[name] = value
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ParameterError(f"{path}: no value for {', '.join(missing)}")
    return figures
