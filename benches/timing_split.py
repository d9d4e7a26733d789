#!/usr/bin/env python3
"""Timing block supply split"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

CORNERS = {
    "tt": ("tt", 1.8, 25, "typical", "typical", "nom", "nom"),
    "ss_cold": ("ss", 1.62, -40, "high", "high", "high", "high"),
    "ff_hot": ("ff", 1.98, 105, "low", "low", "low", "low"),
    "fs_cold": ("fs", 1.62, -40, "typical", "typical", "nom", "nom"),
    "sf_hot": ("sf", 1.98, 105, "typical", "typical", "nom", "nom"),
}

PERIOD = 10e-9
CYCLES = 12
FIRST_ACCESS = 2
MEASURED_FROM = 4
READ_CODE = 7


def header(corner):
    process, vdd, temp, res, cap, res_param, cap_param = CORNERS[corner]
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res_param}.spice",
        f"continuous/parameters_cap_{cap_param}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{res}__cap_{cap}.spice",
        f"rescap/res_{res}__cap_{cap}__lin.spice",
    ]
    lines = [f"* timing split at {corner}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {os.path.join(KIT, name)}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return lines, vdd


def probed_timing(path):
    """Return the timing subcircuit with one vdd probe for each comment group."""
    groups = []
    body = []
    in_comment = False
    for line in open(path):
        text = line.rstrip("\n")
        if text.startswith("*"):
            if not in_comment and text.startswith("* ") and not text.startswith("* access timing"):
                label = text[2:].split(",")[0].split(":")[0].strip()
                groups.append(label)
            in_comment = True
            body.append(text)
            continue
        in_comment = False
        tokens = text.split()
        if tokens and tokens[0].lower().startswith("x") and groups:
            node = f"vdd_g{len(groups) - 1}"
            code = text.split("$")[0].split()
            model = code[5] if len(code) > 5 else ""
            if "fet" in model:
                code[3] = node if code[3] == "vdd" else code[3]
                code[4] = node if code[4] == "vdd" else code[4]
            else:
                code = [node if token == "vdd" else token for token in code]
            text = " ".join(code)
        if text.startswith(".ends"):
            for index in range(len(groups)):
                body.append(f"vprobe_g{index} vdd vdd_g{index} 0")
        body.append(text)
    return "\n".join(body) + "\n", groups


def pwl(levels, vdd, edge=100e-12):
    """Piecewise-linear source that changes at each cycle start."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            time = cycle * PERIOD
            points.append((time, levels[cycle - 1]))
            points.append((time + edge, levels[cycle]))
    return "pwl(" + " ".join(f"{time:.4e} {level * vdd:.4f}" for time, level in points) + ")"


def deck(corner, timing_text, groups):
    lines, vdd = header(corner)
    for cell in ("dff", "decoder", "delay_line", "write_delay", "column", "sense_amp", "replica_amp"):
        lines.append(f".include {os.path.join(ROOT, 'cells', cell + '.spice')}")
    lines.append(timing_text)

    # supply each block apart
    for name in ("vdd_timing", "vdd_decoder", "vdd_delay", "vdd_din", "vdd_sense", "vdd_array"):
        lines.append(f"v{name} {name} 0 {{vdd}}")

    # raise the clock in the second half of each cycle, as the macro benches do
    clock = ["0 0"]
    for cycle in range(CYCLES):
        rise = cycle * PERIOD + PERIOD / 2
        fall = (cycle + 1) * PERIOD
        clock.append(f"{rise - 50e-12:.4e} 0 {rise + 50e-12:.4e} {{vdd}} {fall - 50e-12:.4e} {{vdd}} {fall + 50e-12:.4e} 0")
    lines.append("vclk clk_src 0 pwl(" + " ".join(clock) + ")")
    lines.append("rclk clk_src clk 300")

    # alternate writes and reads of the farthest row, with the data toggling
    access = [0] * FIRST_ACCESS + [1] * (CYCLES - FIRST_ACCESS)
    write = [0] * FIRST_ACCESS + [(cycle - FIRST_ACCESS + 1) % 2 for cycle in range(FIRST_ACCESS, CYCLES)]
    data = [(cycle // 2) % 2 for cycle in range(CYCLES)]
    lines.append(f"vce ce 0 {pwl(access, vdd)}")
    lines.append(f"vwe we 0 {pwl(write, vdd)}")
    for bit in range(4):
        lines.append(f"va{bit} a{bit} 0 {{vdd}}")
    for bit in range(16):
        lines.append(f"vdin{bit} din{bit} 0 {pwl([level ^ (bit % 2) for level in data], vdd)}")
    lines.append("vbusy busy 0 0")
    lines.append("vcal_req cal_req 0 0")
    lines.append("vref vref 0 {vdd-0.15}")
    for bit in range(4):
        level = (READ_CODE >> bit) & 1
        lines.append(f"vcode{bit} code{bit} 0 {{vdd*{level}}}")

    # connect the block and its loads as the macro does
    lines.append("xtiming clk ce we busy cal_req fire_r fire_w start_rd start_wr clk_buf clk_din pre_b wlen wr_en sae rbl rblb vref vdd_array vdd_timing 0 timing")
    rows = " ".join(f"wl{row}" for row in range(16))
    lines.append(f"xdecoder clk_buf a0 a1 a2 a3 wlen {rows} vdd_decoder 0 decoder")
    lines.append("xdelay_read start_rd fire_r code0 code1 code2 code3 vdd_delay 0 delay_line")
    lines.append("xdelay_write start_wr fire_w vdd_delay 0 write_delay")
    for row in range(16):
        lines.append(f"cwl{row} wl{row} 0 110f")
    for bit in range(16):
        lines.append(f"xdin{bit} clk_din din{bit} d{bit} db{bit} vdd_din 0 dff")
        lines.append(f"xcol{bit} d{bit} db{bit} bl{bit} blb{bit} pre_b wr_en vdd_array 0 column")
        lines.append(f"cbl{bit} bl{bit} 0 30f")
        lines.append(f"cblb{bit} blb{bit} 0 30f")
        lines.append(f"xsa{bit} bl{bit} blb{bit} sae dout{bit} vdd_sense 0 sense_amp")
        lines.append(f"cdout{bit} dout{bit} 0 10f")
    lines.append("xsa_replica rblb rbl sae resolved vdd_sense 0 replica_amp")
    lines.append("crbl rbl 0 30f")
    lines.append("crblb rblb 0 30f")

    # add the macro's wire
    for net, value in (("clk_buf", "6f"), ("pre_b", "6f"), ("wr_en", "6f"), ("sae", "6f"), ("wlen", "4f")):
        lines.append(f"cw_{net} {net} 0 {value}")

    begin = MEASURED_FROM * PERIOD
    end = CYCLES * PERIOD
    probes = " ".join(f"v.xtiming.vprobe_g{index}#branch" for index in range(len(groups)))
    lines += [".options klu", ".control", "set num_threads=1",
              f"save vvdd_timing#branch {probes} clk wl15 sae pre_b wr_en wlen fire_r fire_w start_rd clk_din",
              f"tran 20p {end:.4e}"]
    lines.append(f"meas tran total avg vvdd_timing#branch from={begin:.4e} to={end:.4e}")
    for index in range(len(groups)):
        lines.append(f"meas tran g{index} avg v.xtiming.vprobe_g{index}#branch from={begin:.4e} to={end:.4e}")
        lines.append(f'echo "group {index} = $&g{index}"')
    lines.append('echo "total = $&total"')

    lines += ["wrdata timing_split_waves.txt clk wl15 sae pre_b wr_en wlen fire_r fire_w", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(times, values, level, rising, start, stop):
    """First time in [start, stop) at which values cross level the given way."""
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] >= stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            return times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
    return None


def edges(path, vdd):
    """Edges of the last write and the last read, in ns after the clock rise."""
    names = ["clk", "wl15", "sae", "pre_b", "wr_en", "wlen", "fire_r", "fire_w"]
    columns = list(zip(*[[float(token) for token in line.split()] for line in open(path) if line.strip()]))
    times = columns[0]
    waves = {name: columns[2 * index + 1] for index, name in enumerate(names)}
    lines = []
    for kind, cycle in (("write", CYCLES - 2), ("read", CYCLES - 1)):
        clock = crossing(times, waves["clk"], vdd / 2, True, cycle * PERIOD, (cycle + 1) * PERIOD)
        stop = (cycle + 1) * PERIOD + 2e-9
        for net in ("wl15", "sae", "wr_en", "pre_b"):
            first = crossing(times, waves[net], vdd / 2, True, clock, stop)
            second = crossing(times, waves[net], vdd / 2, False, first or clock, stop)
            if first is None or second is None:
                lines.append(f"{kind:6s} {net:6s} no pulse")
                continue
            lines.append(f"{kind:6s} {net:6s} {(first - clock) * 1e9:7.3f} to {(second - clock) * 1e9:7.3f} ns "
                         f"after the clock rise, {(second - first) * 1e9:6.3f} ns wide")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--timing", default=os.path.join(ROOT, "cells", "timing.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "timing_split"))
    args = parser.parse_args()

    # write the probed block and the deck
    args.out = os.path.abspath(args.out)
    os.makedirs(args.out, exist_ok=True)
    timing_text, groups = probed_timing(args.timing)
    path = os.path.join(args.out, f"timing_split_{args.corner}.sp")
    with open(path, "w") as handle:
        handle.write(deck(args.corner, timing_text, groups))
    with open(os.path.join(args.out, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
    print(f"timing_split: running {path}", flush=True)

    # run and report
    result = subprocess.run(["ngspice", "-b", path], cwd=args.out, capture_output=True, text=True)
    with open(path[:-3] + ".log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    values = dict(re.findall(r"^group (\d+) = (\S+)", result.stdout, re.M))
    total = re.search(r"^total = (\S+)", result.stdout, re.M)
    if result.returncode != 0 or total is None or len(values) != len(groups):
        print("timing_split: the run failed, see " + path[:-3] + ".log", file=sys.stderr)
        return 1
    print(f"{'group':60s} {'uA':>8s}")
    for index, label in enumerate(groups):
        print(f"{label[:60]:60s} {float(values[str(index)]) * 1e6:8.2f}")
    print(f"{'timing total':60s} {-float(total.group(1)) * 1e6:8.2f}")
    for line in edges(os.path.join(args.out, "timing_split_waves.txt"), CORNERS[args.corner][1]):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
