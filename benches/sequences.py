"""Access sequences of the macro benches"""

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
RESET_CYCLES = 1
CALIBRATION_CYCLES = 12
WORDS = 16
BITS = 16
CHECKER = 0xAAAA
MASK = (1 << BITS) - 1


def pattern(word, inverse=False):
    """Return the checkerboard data of a word, or its inverse."""
    value = CHECKER if word % 2 == 0 else CHECKER ^ MASK
    return value ^ MASK if inverse else value


def function_operations():
    """Return the access list as (kind, word, data, measured, inverse_pass).

    Writes and reads alternate. A read lags the writes by one word, so it is
    never of the word just written, and consecutive reads are of neighbouring
    words, so every read changes all 16 outputs. The inverse pass runs
    downward. At each pass end the last read gets a repeated write of a word
    that has already been read, with the same data, to keep the alternation.
    The first read follows calibration, whose trials leave the outputs at
    whatever the trial reads found, so its data is checked but not timed.
    """
    sequence = []
    for inverse, order in ((False, list(range(WORDS))), (True, list(range(WORDS - 1, -1, -1)))):
        sequence.append(("write", order[0], pattern(order[0], inverse), False, inverse))
        for position in range(1, WORDS):
            word = order[position]
            sequence.append(("write", word, pattern(word, inverse), False, inverse))
            previous = order[position - 1]
            timed = inverse or position > 1
            sequence.append(("read", previous, pattern(previous, inverse), timed, inverse))
        filler = order[WORDS - 2]
        sequence.append(("write", filler, pattern(filler, inverse), False, inverse))
        sequence.append(("read", order[-1], pattern(order[-1], inverse), True, inverse))
    return sequence


def read_operations():
    """Return the read bench accesses: the farthest word in both polarities."""
    far, near = WORDS - 1, WORDS - 2
    return [("write", far, pattern(far), False, False), ("write", near, pattern(near), False, False),
            ("read", far, pattern(far), True, False),
            ("write", far, pattern(far, True), False, True), ("write", near, pattern(near, True), False, True),
            ("read", far, pattern(far, True), True, True)]


def write_operations():
    """Return the write bench accesses: the opposite value, then the flipping write.

    The third access is the measured write: it flips the farthest cell
    (word 15, bit 15) from 1 to 0. A read of the word follows.
    """
    far, near = WORDS - 1, WORDS - 2
    return [("write", far, pattern(far, True), False, False), ("write", near, pattern(near), False, False),
            ("write", far, pattern(far), True, False), ("write", near, pattern(near, True), False, False),
            ("read", far, pattern(far), False, False)]


def leakage_operations():
    """Return the leakage bench accesses: the checkerboard written to every word."""
    return [("write", word, pattern(word), False, False) for word in range(WORDS)]


def trip_operations():
    """Return the trip bench accesses: word 0 written, then read twice."""
    return [("write", 0, pattern(0), False, False), ("read", 0, pattern(0), False, False),
            ("read", 0, pattern(0), True, False)]


def model_operations():
    """Return the model bench's transistor read: word 0 written, then read.

    Word 0 starts at the inverse data, which calibration's trial reads put
    on the outputs, so the measured read changes all 16 of them.
    """
    return [("write", 0, pattern(0), False, False), ("read", 0, pattern(0), True, False)]


def supply_operations():
    """Return the supply breakdown bench accesses: the first 18 accesses of the function bench.

    Writes and reads alternate from the third access on, as in the function
    bench, whose supply figure averages the same alternation.
    """
    return function_operations()[:18]


BENCHES = {
    "function": function_operations,
    "read": read_operations,
    "write": write_operations,
    "leakage": leakage_operations,
    "trip": trip_operations,
    "supply": supply_operations,
    "model": model_operations,
}

# time run past the last clock edge: the leakage bench's idle wait, and for the
# function bench a margin so that the supply average, which ends one period
# after the last access's edge as measured at the clk pin, lies inside the run
IDLE_NS = {"leakage": 60.0, "function": 2.0, "supply": 2.0}


def first_access_cycle():
    """Return the index of the first user access cycle."""
    return RESET_CYCLES + CALIBRATION_CYCLES


def cycle_start_ns(cycle):
    """Return the rising clock edge that starts a cycle."""
    return FIRST_EDGE_NS + PERIOD_NS * cycle


def total_cycles(bench):
    """Return the number of clock cycles in a bench."""
    return first_access_cycle() + len(BENCHES[bench]()) + 1
