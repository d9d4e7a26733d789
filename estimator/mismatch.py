# Device mismatch and netlist lookup

import dataclasses
import math
import re

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Threshold mismatch (V um), sw_mm_vth0 of each model in the kit's model cards
MISMATCH = {NFET: 3.356e-3, PFET: 5.856e-3}


class NetlistError(RuntimeError):
    pass


def threshold_sigma(model, w, l, mult=1.0):
    """Threshold sigma in volts for w and l in um, as the kit's delvto expression gives it."""
    model = model.lower()
    if model not in MISMATCH:
        raise NetlistError(f"no mismatch model for {model}")
    sigma = MISMATCH[model] / math.sqrt(l * w * mult)

    # Scale by geometry for the nfet only, because the pfet card adds its mismatch term after its geometry factors
    if model == NFET:
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict

    def size(self, key):
        if key not in self.parameters:
            raise NetlistError(f"{self.name} has no {key}")
        value = number(self.parameters[key])
        if not 0.01 < value < 1000:
            raise NetlistError(f"{self.name} has {key}={self.parameters[key]}, not a size in um")
        return value

    @property
    def width(self):
        return self.size("w")

    @property
    def length(self):
        return self.size("l")

    @property
    def mult(self):
        return number(self.parameters.get("mult", "1"))

    @property
    def sigma(self):
        return threshold_sigma(self.model, self.width, self.length, self.mult)

    def path(self, instance):
        """ngspice name of the model instance inside this kit subcircuit, placed in top-level instance."""
        return f"m.{instance}.{self.name}.m{self.model}".lower()

    def channel(self):
        return {self.drain, self.source}


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise NetlistError(f"can't read the number {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}[match[2]]
    return float(match[1]) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"(\s\$|;).*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1].lower(), ports, [])
            found[current.name] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            device = kit_device(words)
            if device:
                current.devices.append(device)
    return found


def kit_device(words):
    text = " ".join(words).lower()
    text = re.sub(r"\s*=\s*", "=", text)
    words = text.split()
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5 or nodes[-1] not in MISMATCH:
        return None
    if "m" in parameters and number(parameters["m"]) != 1:
        raise NetlistError(f"{words[0]} has m={parameters['m']}, whose copies share one mismatch draw")
    return Device(words[0], *nodes[:4], nodes[4], parameters)


def cell(text, name, port_count):
    cells = subcircuits(text)
    if name not in cells:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    found = cells[name]
    if len(found.ports) != port_count:
        raise NetlistError(f"{name} has {len(found.ports)} ports, not {port_count}: {' '.join(found.ports)}")
    return found


def only(devices, what):
    if len(devices) != 1:
        raise NetlistError(f"expected one {what}, found {len(devices)}")
    return devices[0]


@dataclasses.dataclass
class ReadDevices:
    access: Device
    pulldown: Device
    access_bar: Device
    pulldown_bar: Device
    storage: str
    storage_bar: str

    def ordered(self):
        return [self.access, self.pulldown, self.access_bar, self.pulldown_bar]


def read_devices(text):
    """The access and pull-down devices of a bitcell (ports bl blb wl vdd vss), found by their terminals."""
    bitcell = cell(text, "bitcell", 5)
    bl, blb, wl, _, vss = bitcell.ports
    nfets = [device for device in bitcell.devices if device.model == NFET]

    access = only([d for d in nfets if d.gate == wl and bl in d.channel()], "access device on bl")
    access_bar = only([d for d in nfets if d.gate == wl and blb in d.channel()], "access device on blb")
    storage = (access.channel() - {bl}).pop()
    storage_bar = (access_bar.channel() - {blb}).pop()
    pulldown = only([d for d in nfets if d.channel() == {storage, vss} and d.gate == storage_bar], "pull-down on the bl side")
    pulldown_bar = only([d for d in nfets if d.channel() == {storage_bar, vss} and d.gate == storage], "pull-down on the blb side")
    return ReadDevices(access, pulldown, access_bar, pulldown_bar, storage, storage_bar)


def amplifier_devices(text):
    amplifier = cell(text, "sense_amp", 6)
    if not amplifier.devices:
        raise NetlistError("sense_amp holds no kit transistors")
    return amplifier.devices
