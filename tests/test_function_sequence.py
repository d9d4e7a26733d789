"""Checks of the function bench sequence and its generated stimulus"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sequences as seq  # noqa: E402


def test_reads_change_every_bit():
    print("sequence: every measured read changes all 16 outputs")
    reads = [operation for operation in seq.function_operations() if operation[0] == "read"]
    assert len(reads) == 2 * seq.WORDS
    # the first read follows calibration, which leaves the outputs unknown
    assert not reads[0][3]
    for previous, current in zip(reads, reads[1:]):
        assert current[3]
        assert previous[2] ^ current[2] == seq.MASK


def test_no_read_of_word_just_written():
    print("sequence: no read follows a write of the same word")
    operations = seq.function_operations()
    for previous, current in zip(operations, operations[1:]):
        if current[0] == "read" and previous[0] == "write":
            assert previous[1] != current[1]


def test_alternation_and_coverage():
    print("sequence: writes and reads alternate after each pass's opening write")
    operations = seq.function_operations()
    starts = {0} | {index for index in range(1, len(operations)) if operations[index][4] != operations[index - 1][4]}
    for index in range(1, len(operations)):
        if operations[index][0] == operations[index - 1][0]:
            assert operations[index][0] == "write" and index - 1 in starts
    seen = {(operation[1], operation[2]) for operation in operations if operation[0] == "read"}
    for word in range(seq.WORDS):
        assert (word, seq.pattern(word)) in seen
        assert (word, seq.pattern(word, True)) in seen


def test_read_returns_last_written_data():
    print("sequence: each read expects the data last written to its word")
    memory = {}
    for kind, word, data, _, _ in seq.function_operations():
        if kind == "write":
            memory[word] = data
        else:
            assert memory[word] == data


def test_committed_stimuli_are_current():
    print("stimulus: each committed include equals the generator's output")
    for bench in sorted(seq.BENCHES):
        generated = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gen_stimulus.py"), bench],
                                   check=True, capture_output=True, text=True).stdout
        with open(os.path.join(ROOT, "benches", f"{bench}_stimulus.inc")) as handle:
            assert handle.read() == generated, bench


def test_other_sequences_read_what_was_written():
    print("sequence: read, write and leakage benches write before they read")
    for bench in ("read", "write", "leakage"):
        memory = {}
        for kind, word, data, _, _ in seq.BENCHES[bench]():
            if kind == "write":
                memory[word] = data
            else:
                assert memory[word] == data, bench
    writes = [operation for operation in seq.write_operations() if operation[3]]
    assert len(writes) == 1 and writes[0][0] == "write"
    assert (writes[0][2] >> 15) & 1 == 0
    leakage_words = {operation[1] for operation in seq.leakage_operations()}
    assert leakage_words == set(range(seq.WORDS))


def test_probed_macro_is_current():
    print("supply macro: the committed probed macro equals the generator's output, with the drawn cells' names")
    generated = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gen_probed_macro.py"),
                                os.path.join(ROOT, "cells", "sram16x16.spice")],
                               check=True, capture_output=True, text=True).stdout
    with open(os.path.join(ROOT, "benches", "supply_macro.inc")) as handle:
        assert handle.read() == generated
    cells = [line.split()[-1] for line in generated.splitlines() if line.lower().startswith("x")]
    assert cells.count("sense_amp") == 16 and "sense_amp_schematic" not in cells
    assert ".subckt sense_amp" not in generated.lower()
