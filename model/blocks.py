# Block simulations of the model bench

from pathlib import Path

import numpy as np

from estimator import mismatch
from estimator.benches import corner_delvto, find_offset
from estimator.ngspice import ERROR_LINE, OutputError, parse_figures
from measure.wrdata import MeasureError, read_columns

from . import analysis

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"

# Word 0 of the path deck and the columns whose bitlines are measured
PATH_DATA = 0xAAAA
PATH_COLUMNS = (0, 15)
PATH_CODES = (2, 7)
PATH_PERIOD_NS = 10.0
PATH_EDGES_NS = (11.0, 21.0)

# Time-step grid through every measured edge
# A free time step put the far-cell pulse up to 100 ps off (code 5 read at
# 0.378 ns against 0.278 ns with a 10 ps step), so each read is simulated
# with a time point at least every GRID_NS from its clock edge to the
# amplifiers' decision. Each corner of the grid source is a breakpoint.
GRID_NS = 0.025
PATH_WINDOW_NS = (-0.1, 3.0)
READ_WINDOW_NS = (-0.1, 3.3)
LINE_PERIOD_NS = 3.0
LINE_FIRST_NS = 0.5
LINE_WINDOW_NS = (-0.05, 1.45)

# Differentials at which the data amplifier is timed, and the offset runs
DECISION_MV = (50.0, 100.0, 200.0, 400.0, 800.0)
DECISION_STOP_NS = 1.6
OFFSET_STOP_NS = 2.5
OFFSET_TOLERANCE = 5e-5
OFFSET_STEP = 1e-3
SHIFT_STEP = 1e-3

# Latch imbalance, as a share of the supply, past which a decision is taken as made
# Within tens of microvolts of the offset the latch regenerates slowly: at
# ss_cold it was 38 mV apart 2.5 ns after sae. Such a run is repeated out to
# LONG_STOP_NS, and its sign is taken once the imbalance is SETTLED volts,
# many times the simulator's error.
DECIDED = 0.1
LONG_STOP_NS = 6.0
SETTLED = 0.01

# Level at which the latch's growing imbalance is read for each device's share
IMBALANCE = 0.03

# Replica's operating point: rblb at vref, and the differential at which its decision is timed
REFERENCE_GAP = 0.15
REPLICA_DECISION_MV = 20.0


def check(reply, what):
    for line in reply.splitlines():
        if ERROR_LINE.search(line):
            raise OutputError(f"{what}: ngspice reported: {line.strip()[:160]}")
    return reply


def grid(windows, step_ns):
    """A PWL source with a corner every step_ns through each (start, stop) window in ns."""
    points = []
    for start, stop in windows:
        count = int(round((stop - start) / step_ns))
        points += [start + index * step_ns for index in range(count + 1)]
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise ValueError("grid windows overlap or are out of order")
    fields = ["0", "0"] + [f"{moment:.4f}n {index % 2}" for index, moment in enumerate(points, 1)]
    lines, line = [], "vgrid grid 0 pwl("
    for field in fields:
        if len(line) + len(field) > 100:
            lines.append(line)
            line = "+"
        line += (" " if not line.endswith("(") else "") + field
    lines.append(line + ")")
    return "\n".join(lines) + "\nrgrid grid 0 1k\n"


class Blocks:
    """The bench's own block decks, run one after another in one ngspice session."""

    def __init__(self, session, header, netlist, folder, supply, report):
        self.session, self.header, self.netlist = session, header, netlist
        self.folder, self.supply, self.report = Path(folder), supply, report
        self.text = Path(netlist).read_text()

    def load(self, name, parameters=None, extra=""):
        """Write a deck after the header, the cells and any .param line, and load it."""
        lines = (DECKS / f"{name}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
        body = [line for line in lines[1:] if line.strip().lower() != ".end"]
        settings = "".join(f".param {key}={value}\n" for key, value in (parameters or {}).items())
        path = self.folder / f"{name}_run.sp"
        path.write_text(f"{lines[0]}\n.include {self.header}\n.include {self.netlist}\n{settings}"
                        + "\n".join(body) + f"\n{extra}.end\n")
        self.session.run(f"cd {self.folder.resolve()}")
        check(self.session.run(f"source {path}"), f"loading {path.name}")
        return path

    def transient(self, name, stop_ns, nodes, parameters=None, extra=""):
        """Run a deck's transient and read its saved nodes back from a wrdata file."""
        self.load(name, parameters, extra)
        waves = self.folder / f"{name}_waves.txt"
        vectors = " ".join(nodes.values())
        check(self.session.run(f"save {vectors}", f"tran 0.5n {stop_ns}n", f"wrdata {waves} {vectors}"),
              f"{name} transient")
        self.session.run("destroy all", "remcirc")
        return dict(zip(nodes, read_columns(str(waves), len(nodes))))

    # Path deck

    def storage(self):
        return mismatch.read_devices(self.text)

    def path(self):
        """Reads in place at PATH_CODES: per-read figures, keyed by code."""
        cell = self.storage()
        levels = []
        for column in range(16):
            bit = (PATH_DATA >> column) & 1
            levels += [f"v(xarray.xc0_{column}.{cell.storage})={self.supply * bit:g}",
                       f"v(xarray.xc0_{column}.{cell.storage_bar})={self.supply * (1 - bit):g}"]
        extra = ".ic " + "\n+ ".join(" ".join(levels[index:index + 4]) for index in range(0, len(levels), 4)) + "\n"
        extra += grid([(edge + PATH_WINDOW_NS[0], edge + PATH_WINDOW_NS[1]) for edge in PATH_EDGES_NS], GRID_NS)
        nodes = {"clk": "clk", "wl": "wl0", "sae": "sae", "start_rd": "start_rd", "fire_r": "fire_r",
                 "rbl": "rbl", "rblb": "rblb"}
        for column in PATH_COLUMNS:
            nodes[f"bl{column}"] = f"bl{column}"
            nodes[f"blb{column}"] = f"blb{column}"
        self.report("path deck: reads of word 0 at codes " + ", ".join(map(str, PATH_CODES)))
        waves = self.transient("path", PATH_EDGES_NS[-1] + PATH_WINDOW_NS[1] + 0.4, nodes, extra=extra)
        data = {column: (PATH_DATA >> column) & 1 for column in PATH_COLUMNS}
        reads = {}
        for code, edge in zip(PATH_CODES, PATH_EDGES_NS):
            try:
                reads[code] = analysis.path_read(waves, edge * 1e-9, PATH_PERIOD_NS * 1e-9, self.supply, data)
            except MeasureError as error:
                raise OutputError(f"path deck, read at code {code}: {error}") from error
        return reads

    # Line deck

    def line(self):
        """The read line's own delay, start_rd 50% to fire_r 50%, at every code."""
        starts = [LINE_FIRST_NS + code * LINE_PERIOD_NS for code in range(16)]
        extra = grid([(start + LINE_WINDOW_NS[0], start + LINE_WINDOW_NS[1]) for start in starts], GRID_NS)
        self.report("line deck: the read line at every code")
        waves = self.transient("line", 16 * LINE_PERIOD_NS, {"start": "start_rd", "fire": "fire_r"}, extra=extra)
        try:
            return analysis.line_delays(waves, 16, self.supply)
        except MeasureError as error:
            raise OutputError(f"line deck: {error}") from error

    # Data amplifier

    def decisions(self, sae_ramp_ns):
        """Decision and output time of both edges at each of DECISION_MV."""
        self.load("amplifier", {"sae_ramp": f"{sae_ramp_ns:.4f}n"})
        half = 0.5 * self.supply
        timings = {"rise": [], "fall": []}
        for differential in DECISION_MV:
            commands = [f"alter vlow dc = {self.supply - differential * 1e-3:.6f}",
                        "save v(sae_r) v(sae_f) v(out_r) v(out_f) v(xsa_r.la) v(xsa_f.lb)",
                        f"tran 0.5n {DECISION_STOP_NS}n 0 2p"]
            for copy, latch, edge in (("r", "la", "rise"), ("f", "lb", "fall")):
                commands += [f"meas tran sae_{copy} when v(sae_{copy})={half:.6g} rise=1",
                             f"meas tran latch_{copy} when v(xsa_{copy}.{latch})={half:.6g} fall=1",
                             f"meas tran out_{copy} when v(out_{copy})={half:.6g} {edge}=1"]
            names = [f"{kind}_{copy}" for copy in "rf" for kind in ("sae", "latch", "out")]
            found = parse_figures(self.session.run(*commands), names)
            self.session.run("destroy all")
            for copy, edge in (("r", "rise"), ("f", "fall")):
                decision = (found[f"latch_{copy}"] - found[f"sae_{copy}"]) * 1e9
                output = (found[f"out_{copy}"] - found[f"latch_{copy}"]) * 1e9
                if decision <= 0 or output <= 0:
                    raise OutputError(f"amplifier deck: {edge} at {differential:g} mV gives decision "
                                      f"{decision:.4f} ns and output {output:.4f} ns")
                timings[edge].append((decision, output))
        self.session.run("remcirc")
        return timings

    def decide(self, path, differential, shifts=(), moment=None, stop_ns=None):
        """la less lb in one decision at an input differential, after shifts [(device, volts)].

        A positive differential lifts the first input above the second,
        whose latch side la then falls. Without a moment the run goes on to
        OFFSET_STOP_NS and the latch must be DECIDED apart by then, or else by
        SETTLED after a run of LONG_STOP_NS; with a moment the run stops just
        after it and gives la less lb there.
        """
        positive, negative = self.sources
        devices = [device for device, _ in shifts]
        bases = self.bases(path, devices)
        if stop_ns is None:
            stop_ns = OFFSET_STOP_NS if moment is None else moment * 1e9 + 0.05
        commands = [f"alter {positive} dc = {self.common - max(-differential, 0.0):.9g}",
                    f"alter {negative} dc = {self.common - max(differential, 0.0):.9g}"]
        commands += [f"alter @{device.path(path)}[delvto] = {base + shift:.9g}"
                     for (device, shift), base in zip(shifts, bases)]
        commands += [f"save v({path}.la) v({path}.lb)", f"tran 0.5n {stop_ns:.4f}n 0 2p",
                     f"let imbalance = v({path}.la) - v({path}.lb)"]
        if moment is None:
            commands.append(f"meas tran value find imbalance at={stop_ns - 0.02:.4f}n")
        else:
            commands.append(f"meas tran value find imbalance at={moment:.6e}")
        value = parse_figures(self.session.run(*commands), ["value"])["value"]
        self.session.run("destroy all", *(f"alter @{device.path(path)}[delvto] = {base:.9g}"
                                           for device, base in zip(devices, bases)))
        if moment is not None or abs(value) >= DECIDED * self.supply:
            return value
        if stop_ns < LONG_STOP_NS:
            return self.decide(path, differential, shifts, stop_ns=LONG_STOP_NS)
        if abs(value) < SETTLED:
            raise OutputError(f"{path} undecided at {differential * 1e3:.3f} mV: la less lb is {value:.3f} V "
                              f"after {stop_ns:g} ns")
        return value

    def bases(self, path, devices):
        known = self.delvto.setdefault(path, {})
        missing = [device for device in devices if device.name not in known]
        if missing:
            for device, value in zip(missing, corner_delvto(self.session, [device.path(path) for device in missing])):
                known[device.name] = value
        return [known[device.name] for device in devices]

    def moment(self, path, differential):
        """When la less lb first reaches IMBALANCE in a decision at differential."""
        positive, negative = self.sources
        commands = [f"alter {positive} dc = {self.common - max(-differential, 0.0):.9g}",
                    f"alter {negative} dc = {self.common - max(differential, 0.0):.9g}",
                    f"save v({path}.la) v({path}.lb)", f"tran 0.5n {OFFSET_STOP_NS}n 0 2p",
                    f"let imbalance = v({path}.lb) - v({path}.la)",
                    f"meas tran then when imbalance={IMBALANCE} rise=1"]
        found = parse_figures(self.session.run(*commands), ["then"])
        self.session.run("destroy all")
        return found["then"]

    def offset(self, path, devices, report_name):
        """Nominal offset and, for devices, each one's offset change per sigma, by linear response.

        Each device is shifted by SHIFT_STEP at the nominal offset, and the
        latch's imbalance at the moment it reaches IMBALANCE for an input of
        OFFSET_STEP is set against the imbalance that the input step gives.
        """
        self.delvto = {}
        nominal = find_offset(lambda x: self.decide(path, x) < 0, -0.005, 0.005, OFFSET_TOLERANCE)
        self.report(f"{report_name}: nominal offset {nominal * 1e3:.3f} mV")
        if not devices:
            return nominal, []
        moment = self.moment(path, nominal + OFFSET_STEP)
        above = self.decide(path, nominal + OFFSET_STEP, moment=moment)
        below = self.decide(path, nominal - OFFSET_STEP, moment=moment)
        centre = self.decide(path, nominal, moment=moment)
        gain = (above - below) / (2 * OFFSET_STEP)
        if gain >= 0 or abs(above + below - 2 * centre) > 0.2 * abs(above - below):
            raise OutputError(f"{report_name}: the latch's imbalance is not linear in the input at "
                              f"{moment * 1e9:.3f} ns ({below:.4f}, {centre:.4f}, {above:.4f} V)")
        shares = []
        for device in devices:
            shifted = self.decide(path, nominal, [(device, SHIFT_STEP)], moment=moment)
            shares.append(-(shifted - centre) / gain / SHIFT_STEP * device.sigma)
        return nominal, shares

    def amplifier_offset(self, sae_ramp_ns):
        """Data amplifier: nominal offset and each device's offset change per sigma, in volts."""
        self.load("offset", {"sae_ramp": f"{sae_ramp_ns:.4f}n"})
        self.sources, self.common = ("vinp", "vinn"), self.supply
        nominal, shares = self.offset("xsa", mismatch.amplifier_devices(self.text), "data amplifier")
        self.session.run("remcirc")
        return nominal, shares

    # Replica amplifier

    def replica(self, sae_ramp_ns, sigma=False):
        """Replica amplifier: offset of rblb less rbl, its decision time, and each device's share if asked."""
        self.load("replica", {"sae_ramp": f"{sae_ramp_ns:.4f}n"})
        self.sources, self.common = ("vrblb", "vrbl"), self.supply - REFERENCE_GAP
        devices = replica_devices(self.text) if sigma else []
        nominal, shares = self.offset("xra", devices, "replica amplifier")

        differential = nominal + REPLICA_DECISION_MV * 1e-3
        half = 0.5 * self.supply
        commands = [f"alter vrblb dc = {self.common:.9g}", f"alter vrbl dc = {self.common - differential:.9g}",
                    "save v(sae) v(resolved)", f"tran 0.5n {OFFSET_STOP_NS}n 0 2p",
                    f"meas tran sae_at when v(sae)={half:.6g} rise=1",
                    f"meas tran resolved_at when v(resolved)={half:.6g} rise=1"]
        found = parse_figures(self.session.run(*commands), ["sae_at", "resolved_at"])
        self.session.run("destroy all", "remcirc")
        decision = (found["resolved_at"] - found["sae_at"]) * 1e9
        if decision <= 0:
            raise OutputError(f"replica deck: resolved rose {decision:.4f} ns after sae")
        return nominal, decision, shares

    # Mismatch sensitivities of the Monte Carlo

    def cell_currents(self):
        """Relative read current change per sigma of the data cell's and the replica cell's read devices."""
        data = mismatch.read_devices(self.text)
        replica = replica_read_devices(self.text)
        self.load("cells", extra=f".ic v(xcell.{data.storage})=0 v(xcell.{data.storage_bar})={self.supply:g}\n")
        self.delvto = {}
        runs = {"data": ("xcell", "vbl", [data.access, data.pulldown]),
                "replica": ("xreplica", "vrbl", [replica[0], replica[1]])}
        shares = {}
        for name, (instance, source, devices) in runs.items():
            nominal = self.current(instance, source, [])
            shares[name] = [self.current(instance, source, [(device, device.sigma)]) / nominal - 1
                            for device in devices]
        self.session.run("remcirc")
        return shares

    def current(self, instance, source, shifts):
        """Read current out of a cell's bitline source after a settling run."""
        devices = [device for device, _ in shifts]
        bases = self.bases(instance, devices)
        commands = [f"alter @{device.path(instance)}[delvto] = {base + shift:.9g}"
                    for (device, shift), base in zip(shifts, bases)]
        commands += [f"save i({source})", "tran 10p 0.5n", f"meas tran current find i({source}) at=0.49n"]
        value = -parse_figures(self.session.run(*commands), ["current"])["current"]
        self.session.run("destroy all", *(f"alter @{device.path(instance)}[delvto] = {base:.9g}"
                                           for device, base in zip(devices, bases)))
        if value <= 0:
            raise OutputError(f"{instance} draws {value:.3e} A from its bitline, not a read current")
        return value

    def line_shares(self):
        """Change of the line's delay at every code per sigma of each of its devices, in ns."""
        devices = mismatch.cell(self.text, "delay_line", 8).devices
        starts = [LINE_FIRST_NS + code * LINE_PERIOD_NS for code in range(16)]
        extra = grid([(start + LINE_WINDOW_NS[0], start + LINE_WINDOW_NS[1]) for start in starts], GRID_NS)
        self.load("line", extra=extra)
        self.delvto = {}
        waves = self.folder / "line_shift_waves.txt"
        nominal, shares = None, []
        for device in [None] + devices:
            shifts = [] if device is None else [(device, device.sigma)]
            bases = self.bases("xline", [device] if device else [])
            commands = [f"alter @{item.path('xline')}[delvto] = {base + shift:.9g}"
                        for (item, shift), base in zip(shifts, bases)]
            commands += ["save start_rd fire_r", f"tran 0.5n {16 * LINE_PERIOD_NS}n", f"wrdata {waves} start_rd fire_r"]
            check(self.session.run(*commands), "line deck with a shifted device")
            self.session.run("destroy all", *(f"alter @{item.path('xline')}[delvto] = {base:.9g}"
                                               for (item, _), base in zip(shifts, bases)))
            found = dict(zip(("start", "fire"), read_columns(str(waves), 2)))
            try:
                delays = np.array(analysis.line_delays(found, 16, self.supply))
            except MeasureError as error:
                raise OutputError(f"line deck with a shifted device: {error}") from error
            if device is None:
                nominal = delays
            else:
                shares.append(delays - nominal)
        self.session.run("remcirc")
        return np.array(shares)


def replica_devices(text):
    found = mismatch.cell(text, "replica_amp", 6)
    if not found.devices:
        raise mismatch.NetlistError("replica_amp holds no kit transistors")
    return found.devices


def replica_read_devices(text):
    """The replica cell's access device on bl and the pull-down under it, found by their terminals."""
    found = mismatch.cell(text, "replica_cell", 5)
    bl, _, wl, _, vss = found.ports
    nfets = [device for device in found.devices if device.model == mismatch.NFET]
    access = mismatch.only([d for d in nfets if d.gate == wl and bl in d.channel()], "replica access device on bl")
    storage = (access.channel() - {bl}).pop()
    pulldown = mismatch.only([d for d in nfets if d.channel() == {storage, vss}], "replica pull-down")
    return access, pulldown
