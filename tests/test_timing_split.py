# Timing supply split tests

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIMING = ROOT / "cells" / "timing.spice"


def load_split():
    spec = importlib.util.spec_from_file_location("timing_split", ROOT / "benches" / "timing_split.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def devices(text):
    return [line.split("$")[0].split() for line in text.splitlines() if line.lower().startswith("x")]


def test_probed_copy_keeps_every_device():
    split = load_split()
    probed, groups = split.probed_timing(TIMING)
    original = devices(TIMING.read_text())
    copied = devices(probed)

    # check the same devices on the same signal nets
    assert [device[0] for device in copied] == [device[0] for device in original]
    for before, after in zip(original, copied):
        renamed = [re.sub(r"^vdd_g\d+$", "vdd", token) for token in after]
        assert renamed == before, before[0]

    # check that no device is left on the unprobed supply
    for device in copied:
        supplies = device[3:5] if len(device) > 5 and "fet" in device[5] else device[1:]
        assert "vdd" not in supplies, device[0]

    # check one probe a group
    probes = re.findall(r"^vprobe_g(\d+) vdd vdd_g\1 0$", probed, re.M)
    assert len(probes) == len(groups) > 10
