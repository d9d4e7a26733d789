# Simulation benches of the estimator

import math
import re
from pathlib import Path

import numpy as np

from measure import trip
from measure.wrdata import MeasureError, read_columns

from . import mismatch
from .ngspice import OutputError, parse_figures

LOAD_CELLS = 15
WIRE = {"cbl_wire": "6f", "cwl_load": "30f", "cin_wire": "20f"}
PRECHARGE_OFF_NS = 0.6
WORDLINE_START_NS = 1.0

# Each corner of a PWL source is a breakpoint that restarts ngspice's time
# step, so the replayed wordline keeps only the points it needs to stay
# within this many volts of the recording
WORDLINE_TOLERANCE = 1e-3

# Amplifier nodes that must be back at the supply before a decision
RESET_NODES = ("la", "lb", "da", "db")

# Offsets beyond this would bring the preset decision within 100 mV of the test one
LARGEST_OFFSET = 0.2


def deck(title, header, netlist, body):
    return f"* {title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def write_deck(folder, name, text):
    path = Path(folder, name)
    path.write_text(text)
    return path


def source(session, path):
    reply = session.run(f"source {path}")
    if re.search(r"(?im)^\s*(error|fatal)|unknown subckt|could not find|not a valid", reply):
        raise OutputError(f"ngspice could not load {path.name}: {reply.strip()[-300:]}")


def seeded_header(header_text, seed):
    """The header with its mismatch draws switched on and its seed replaced (the first seed option wins)."""
    if not re.search(r"(?im)^\.option\s.*\bseed=\d+", header_text):
        raise OutputError("the header sets no seed option")
    text = re.sub(r"(?im)^(\.option\s.*\bseed=)\d+", lambda match: f"{match[1]}{seed}", header_text)
    return text + ".param MC_MM_SWITCH=1\n"


# Calibration

def expand_root(text, root):
    """The deck text with $ROOT replaced, and each included file that names $ROOT inlined the same way."""
    lines = []
    for line in text.replace("$ROOT", str(root)).splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if match and "$ROOT" in Path(match[1]).read_text():
            lines.append(expand_root(Path(match[1]).read_text(), root))
        else:
            lines.append(line)
    return "\n".join(lines)


def calibration(session, deck_path, header, netlist, folder, root):
    """Run the trip bench's deck in the session and return wl_to_sae_ns and cal_code from its waves."""
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise OutputError(f"the calibration deck {deck_path} is missing")

    # Include the deck after the corner's models and the cells, without its title and end
    body = [line for line in deck_path.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    run = write_deck(folder, "calibration_run.sp", f"* calibration\n.include {header}\n.include {netlist}\n"
                     f"{expand_root(chr(10).join(body), root)}\n.end\n")

    # Run it in the work folder, where it writes its waves
    session.run(f"cd {Path(folder).resolve()}")
    source(session, run)
    session.run(f"cd {root}")
    try:
        columns = read_columns(str(Path(folder, "trip_waves.txt")), len(trip.NAMES))
        waves = dict(zip(trip.NAMES, columns))
        arguments = (trip.seq.trip_operations(), trip.seq.first_access_cycle(), trip.seq.PERIOD_NS * 1e-9)
        figures = trip.analyse(waves, *arguments)
        figures["wordline"] = trip.wordline(waves, *arguments)
    except MeasureError as error:
        raise OutputError(f"calibration deck: {error}") from error
    if figures["cal_fail"]:
        raise OutputError("calibration deck: calibration failed, so there is no calibrated sense timing")
    session.run("remcirc")
    return figures


# Threshold sigma check

def sigma_check(session, header, geometries, vdd, folder, seeds=(1, 2, 3), copies=48):
    """Threshold sigma and mean of each (model, w, l) from constant-current thresholds of the kit's statistical models."""
    header_text = Path(header).read_text()
    thresholds = {geometry: [] for geometry in geometries}
    for seed in seeds:
        # Place copies of each geometry, drains at the supply
        lines = ["vgn gn 0 dc 0", f"vgp gp 0 dc {vdd}", f"vsupply vsupply 0 dc {vdd}"]
        measures = {"n": [], "p": []}
        for index, (model, w, l) in enumerate(geometries):
            current = 1e-7 * w / l
            for copy in range(copies):
                tag = f"g{index}c{copy}"
                area = f"w={w:g} l={l:g} ad={0.29 * w:g} as={0.29 * w:g} pd={2 * w + 0.58:g} ps={2 * w + 0.58:g}"
                if model == mismatch.NFET:
                    lines += [f"x{tag} d{tag} gn 0 0 {model} {area}", f"vd{tag} d{tag} 0 dc {vdd}"]
                    measures["n"].append(f"meas dc vt_{tag} when i(vd{tag})={-current:g}")
                else:
                    lines += [f"x{tag} d{tag} gp vsupply vsupply {model} {area}", f"vd{tag} d{tag} 0 dc 0"]
                    measures["p"].append(f"meas dc vt_{tag} when i(vd{tag})={current:g}")
        body = "\n".join(lines)
        path = write_deck(folder, f"sigma_seed{seed}.sp",
                          f"* threshold sigma check, seed {seed}\n{seeded_header(header_text, seed)}{body}\n.end\n")
        source(session, path)

        # Sweep each polarity and find every device's threshold
        for polarity, sweep in (("n", "vgn"), ("p", "vgp")):
            if not measures[polarity]:
                continue
            names = [command.split()[2] for command in measures[polarity]]
            figures = parse_figures(session.run(f"dc {sweep} 0 {vdd} 0.005", *measures[polarity], "destroy all"), names)
            for name, value in figures.items():
                index = int(re.match(r"vt_g(\d+)c", name)[1])
                thresholds[geometries[index]].append(value)
        session.run("remcirc")
    sigmas = {geometry: float(np.std(values, ddof=1)) for geometry, values in thresholds.items()}
    means = {geometry: float(np.mean(values)) for geometry, values in thresholds.items()}
    return sigmas, means


# Amplifier offset

class Amplifier:
    """The sense amplifier alone, preset by one decision and then deciding a test differential."""

    def __init__(self, session, header, netlist, devices, vdd, folder):
        self.session, self.vdd, self.devices = session, vdd, devices
        # Give the reset 3 ns between the two decisions, because at ss_cold the
        # pair drains were still 0.6 V short of the supply after 0.85 ns and the
        # preset decision then won every test decision
        self.period_ns = 4.0
        self.end_ns = self.period_ns + 1.6
        body = f"""
vdd vdd 0 dc {vdd}
vss vss 0 dc 0
vref ref 0 dc {vdd - 0.05}
vpreset preset ref pwl(0 -0.3 1.3n -0.3 1.35n 0)
vtest test preset dc 0
rinp test inp 1k
rinn ref inn 1k
cinp inp 0 {WIRE['cin_wire']}
cinn inn 0 {WIRE['cin_wire']}
vsae sae_in 0 pulse(0 {vdd} 0.3n 50p 50p 0.75n {self.period_ns}n)
rsae sae_in sae 100
xsa inp inn sae out vdd vss sense_amp
cout out 0 10f
"""
        self.path = write_deck(folder, "amplifier.sp", deck("sense amplifier offset", header, netlist, body))
        source(session, self.path)
        self.base = corner_delvto(session, [device.path("xsa") for device in devices])

    def decide(self, differential, shifts):
        # Step at 2 ps or less, because the latch's decision moved by 3 mV between 5 ps and 20 ps steps
        commands = [f"alter @{device.path('xsa')}[delvto] = {base + shift:.9g}"
                    for device, base, shift in zip(self.devices, self.base, shifts)]
        reset_at = self.period_ns + 0.25
        commands += [f"alter vtest dc = {differential:.9g}", "save v(out) " + " ".join(f"v(xsa.{node})" for node in RESET_NODES),
                     f"tran 2p {self.end_ns}n",
                     "meas tran preset_out find v(out) at=1.2n", f"meas tran decided_out find v(out) at={self.end_ns - 0.05}n",
                     *(f"meas tran reset_{node} min v(xsa.{node}) from={reset_at - 0.05}n to={reset_at}n"
                       for node in RESET_NODES),
                     "destroy all"]
        names = ["preset_out", "decided_out"] + [f"reset_{node}" for node in RESET_NODES]
        figures = parse_figures(self.session.run(*commands), names)
        reset_low = min(figures[f"reset_{node}"] for node in RESET_NODES)
        if reset_low < 0.9 * self.vdd:
            raise OutputError(f"the amplifier's latch and pair drains were reset only to {reset_low:.3f} V "
                              "before the test decision")
        if figures["preset_out"] > 0.1 * self.vdd:
            raise OutputError(f"the amplifier's output was {figures['preset_out']:.3f} V after the preset decision, not low")
        return figures["decided_out"] > 0.5 * self.vdd


def find_offset(decide, low, high, tolerance):
    """Input differential at which decide(differential) turns true, bracketed by low (false) and high (true)."""
    while decide(low):
        low -= 2 * (high - low)
        if low < -LARGEST_OFFSET:
            raise OutputError("the amplifier decides high at every differential")
    while not decide(high):
        high += 2 * (high - low)
        if high > LARGEST_OFFSET:
            raise OutputError("the amplifier decides low at every differential")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def offset_contributions(decide, sigmas, tolerance=5e-5, report=print):
    """Offset change for a one-sigma threshold shift of each device; decide(differential, shifts)."""
    count = len(sigmas)
    nominal = find_offset(lambda x: decide(x, np.zeros(count)), -0.05, 0.05, tolerance)
    report(f"amplifier offset with no shift: {nominal * 1e3:.3f} mV")
    contributions = []
    # Bracket each shifted offset tightly about the nominal one and let the
    # search widen it, because most devices move the offset by less than the
    # tolerance, and a bracket of two sigma spent up to 13 decisions on each
    span = 4 * tolerance
    for index, sigma in enumerate(sigmas):
        shifts = np.zeros(count)
        shifts[index] = sigma
        shifted = find_offset(lambda x: decide(x, shifts), nominal - span, nominal + span, tolerance)
        contributions.append(shifted - nominal)
        report(f"device {index + 1} of {count}: {(shifted - nominal) / sigma:+.3f} V/V over {sigma * 1e3:.1f} mV")
    return nominal, np.array(contributions)


def offset_sigma(contributions):
    return float(math.sqrt(np.sum(np.square(contributions))))


# Read cell

def corner_delvto(session, paths):
    names = [f"@{path}[delvto]" for path in paths]
    figures = parse_figures(session.run(*(f"print {name}" for name in names)), names)
    return [figures[name] for name in names]


def simplified(times, levels, tolerance):
    """Indices of the points whose polyline stays within tolerance of every point (Ramer-Douglas-Peucker, in level)."""
    times, levels = np.asarray(times, dtype=float), np.asarray(levels, dtype=float)
    if len(times) != len(levels) or len(times) < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("a polyline needs two or more points at rising times")
    kept, spans = {0, len(times) - 1}, [(0, len(times) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = np.interp(times[inner], times[[first, last]], levels[[first, last]])
        error = np.abs(levels[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = int(inner[worst])
            kept.add(middle)
            spans += [(first, middle), (middle, last)]
    return sorted(kept)


def wordline_driver(vdd, width_ns, recorded):
    """Lines that drive the read cell's wordline: the recorded pulse, or a driven pulse."""
    if recorded:
        indices = simplified(*recorded, WORDLINE_TOLERANCE)
        times, levels = ([recorded[0][index] for index in indices], [recorded[1][index] for index in indices])
        points = " ".join(f"{WORDLINE_START_NS + moment:.5f}n {level:.5f}" for moment, level in zip(times, levels))
        return f"vwl wl_in 0 pwl(0 0 {points})\nrwl wl_in wl 50"
    return f"""vwl wl_in 0 pulse(0 {vdd} {WORDLINE_START_NS - 0.1}n 50p 50p {max(width_ns - 0.05, 0.02):.4f}n 10n)
rwl wl_in wl_gate 1k
xwl1n wl_drive wl_gate vss vss {mismatch.NFET} w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xwl1p wl_drive wl_gate vdd vdd {mismatch.PFET} w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.9 ps=3.9
xwl2n wl wl_drive vss vss {mismatch.NFET} w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xwl2p wl wl_drive vdd vdd {mismatch.PFET} w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6"""


class ReadCell:
    """One bitcell read onto its loaded bitline pair; margin is the differential at sense-enable less the need.

    The read wordline is the one the macro's decoder gave in the calibration
    run, replayed through 50 Ohm, because the macro ends it before
    sense-enable and it may not reach the supply. Without a recorded pulse, a
    driver gives a pulse of the calibrated width. The differential is taken
    at wordline 50% plus the calibrated wordline-to-sense-enable delay.
    """

    def __init__(self, session, header, netlist, cell, vdd, wl_to_sae_ns, need, folder, wl_width_ns=5.0,
                 wordline=None):
        self.session, self.vdd, self.cell, self.need = session, vdd, cell, need
        self.wl_to_sae_ns = wl_to_sae_ns
        self.devices = cell.ordered()
        self.sigmas = np.array([device.sigma for device in self.devices])
        loads = "\n".join(f"xload{index} bl blb vss vdd_array vss bitcell" for index in range(1, LOAD_CELLS + 1))
        opposite = " ".join(f"v(xload{index}.{cell.storage})={vdd} v(xload{index}.{cell.storage_bar})=0"
                            for index in range(1, LOAD_CELLS + 1))
        body = f"""
vdd vdd 0 dc {vdd}
vdda vdd_array 0 dc {vdd}
vss vss 0 dc 0
xcell bl blb wl vdd_array vss bitcell
{loads}
.ic v(xcell.{cell.storage})=0 v(xcell.{cell.storage_bar})={vdd} {opposite}
cbl bl 0 {WIRE['cbl_wire']}
cblb blb 0 {WIRE['cbl_wire']}
vd d_in 0 dc 0
rd d_in d 1k
vdb db_in 0 dc {vdd}
rdb db_in db 1k
xcolumn d db bl blb pre_b wr_en vdd_array vss column
xsa bl blb sae dout vdd vss sense_amp
cdout dout 0 10f
vwr wr_in 0 dc 0
rwr wr_in wr_en 1k
vsae sae_in 0 dc 0
rsae sae_in sae 100
vpre pre_in 0 pulse(0 {vdd} {PRECHARGE_OFF_NS}n 50p 50p 5n 10n)
rpre pre_in pre_b 100
{wordline_driver(vdd, wl_width_ns, wordline)}
cwl wl 0 {WIRE['cwl_load']}
"""
        self.path = write_deck(folder, "read.sp", deck("read cell", header, netlist, body))
        source(session, self.path)
        self.base = corner_delvto(session, [device.path("xcell") for device in self.devices])

        # Find the nominal wordline edge with a long run, then stop each run just after sense-enable
        self.stop_ns = WORDLINE_START_NS + 2.0 + wl_to_sae_ns
        self.stop_ns = self.wordline_time(np.zeros(4)) + wl_to_sae_ns + 0.3

    def simulate(self, shifts, extra=()):
        commands = [f"alter @{device.path('xcell')}[delvto] = {base + shift:.9g}"
                    for device, base, shift in zip(self.devices, self.base, shifts)]
        commands += [f"save v(bl) v(blb) v(wl) v(xcell.{self.cell.storage}) v(xcell.{self.cell.storage_bar})",
                     f"tran 10p {self.stop_ns:.4f}n",
                     f"meas tran wordline_time when v(wl)={0.5 * self.vdd:.6g} rise=1",
                     f"meas tran storage_start find v(xcell.{self.cell.storage}) at={WORDLINE_START_NS - 0.1}n",
                     f"meas tran storage_bar_start find v(xcell.{self.cell.storage_bar}) at={WORDLINE_START_NS - 0.1}n"]
        figures = parse_figures(self.session.run(*commands), ["wordline_time", "storage_start", "storage_bar_start"])
        # A cell shifted far enough may not hold its 0, which reads as a failure;
        # the nominal cell must hold it, or the deck itself is wrong
        lost = figures["storage_start"] > 0.1 * self.vdd or figures["storage_bar_start"] < 0.9 * self.vdd
        if lost and not np.any(shifts):
            raise OutputError(f"the read cell holds {figures['storage_start']:.3f} V and {figures['storage_bar_start']:.3f} V "
                              "before its wordline rises, not a stored 0")
        return figures

    def wordline_time(self, shifts):
        time = self.simulate(shifts)["wordline_time"]
        self.session.run("destroy all")
        return time * 1e9

    def differential(self, shifts):
        figures = self.simulate(shifts)
        sense = figures["wordline_time"] + self.wl_to_sae_ns * 1e-9
        reply = self.session.run(f"meas tran bl_sense find v(bl) at={sense:.6e}",
                                 f"meas tran blb_sense find v(blb) at={sense:.6e}", "destroy all")
        values = parse_figures(reply, ["bl_sense", "blb_sense"])
        return values["blb_sense"] - values["bl_sense"]

    def margins(self, points):
        """Margin in volts of each point, given in sigma units of the four devices."""
        return np.array([self.differential(point * self.sigmas) - self.need for point in np.atleast_2d(points)])
