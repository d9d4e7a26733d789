# ngspice pipe session

import ctypes
import math
import re
import signal
import subprocess

SENTINEL = "@@estimator-reply-end@@"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
VALUE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S*)(.*)$")
PROMPT = re.compile(r"^\s*ngspice \d+ ->")
ERROR_LINE = re.compile(
    r"^\s*(error\b|fatal\b)|failed!|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"singular matrix|no such vector|no such device|no such parameter|unable to open|not a valid|"
    r"undefined parameter|too (few|many) parameters|unknown subckt|could not find",
    re.IGNORECASE)


class OutputError(RuntimeError):
    pass


def parse_figures(text, names):
    """{name: value} for each name printed as 'name = number'; any error, gap or unreadable value raises."""
    if text is None or not text.strip():
        raise OutputError("the reply is empty")
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        if PROMPT.match(line):
            continue
        if ERROR_LINE.search(line):
            raise OutputError(f"ngspice reported: {line.strip()[:160]}")
        match = VALUE_LINE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name, word, rest = wanted[match[1].lower()], match[2], match[3].strip()
        if not NUMBER.fullmatch(word) or (rest and not re.match(r"^[A-Za-z_]+\s*=", rest)):
            raise OutputError(f"{name} is not a number: {line.strip()[:160]}")
        value = float(word)
        if not math.isfinite(value):
            raise OutputError(f"{name} is not finite: {line.strip()[:160]}")
        if name in found:
            raise OutputError(f"{name} was printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise OutputError(f"no value for {', '.join(missing)}")
    return found


def stop_with_parent():
    """Ask the kernel to end ngspice with its parent, because at end of input it spins instead of exiting."""
    ctypes.CDLL(None).prctl(1, signal.SIGTERM)


class Session:
    """One ngspice process fed commands through a pipe; every reply ends with an echoed sentinel."""

    def __init__(self, log_path, program="ngspice"):
        self.log = open(log_path, "w")
        self.analyses = 0
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "-eL", program, "-p"], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1, preexec_fn=stop_with_parent)
        self.run("set num_threads=1", "set ngbehavior=hsa", "set noaskquit")

    def run(self, *commands):
        """Send commands and return everything ngspice printed until the sentinel."""
        if self.process.poll() is not None:
            raise OutputError(f"ngspice has exited with code {self.process.returncode}")
        text = "\n".join(commands) + f"\necho {SENTINEL}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise OutputError("ngspice closed its input") from None
        self.analyses += sum(bool(re.match(r"\s*(tran|dc|op|ac|noise)\b", command)) for command in commands)
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == SENTINEL:
                return "".join(lines)
            lines.append(line)
        raise OutputError("ngspice stopped before its reply was complete:\n" + "".join(lines[-5:]))

    def figures(self, commands, names):
        return parse_figures(self.run(*commands), names)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()
