"""Read-back bit checker."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from zamsense.power_up import IDLE_LIMIT, check_idle, read_power_up
from zamsense.waves import WaveError, pick, read_wrdata, run_folder, supply

BITS = 16
OUTPUTS = [f"v(q{bit})" for bit in range(BITS)]
# VDDP counts as discharged under a tenth of VDD, well under a periphery PMOS's threshold
DISCHARGED = 0.1
COLUMNS = ["read", "edge_ns", "address", "expected", "strobe_ns"]


class CircuitFault(Exception):
    """The circuit did not do what a measure rests on, so the figure is withheld."""


@dataclasses.dataclass
class Read:
    number: int
    edge: float
    address: int
    expected: int
    strobe: float

    def bit(self, index):
        return self.expected >> index & 1


def read_reads(path):
    """The reads of a .reads file, with times in seconds."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such reads file")
    reads, header = [], None
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if header is None:
            if words != COLUMNS:
                raise WaveError(f"{path}:{number}: the header is not '{' '.join(COLUMNS)}'")
            header = words
            continue
        if len(words) != len(COLUMNS) or not re.fullmatch(r"[0-9A-Fa-f]{4}", words[3]):
            raise WaveError(f"{path}:{number}: not a read line: {line.strip()}")
        try:
            read = Read(int(words[0]), float(words[1]) * 1e-9, int(words[2]), int(words[3], 16), float(words[4]) * 1e-9)
        except ValueError:
            raise WaveError(f"{path}:{number}: not a read line: {line.strip()}") from None
        if not (math.isfinite(read.edge) and math.isfinite(read.strobe) and read.edge < read.strobe):
            raise WaveError(f"{path}:{number}: the strobe must follow the edge")
        reads.append(read)
    if not reads:
        raise WaveError(f"{path}: no reads")
    return reads


def read_outputs(folder, names=OUTPUTS, file="q.txt"):
    path = folder / file
    return pick(read_wrdata(path), names, path)


def sampled_word(outputs, read, vdd):
    """The word on Q at the read's strobe, one bit for each output above vdd/2."""
    return sum(int(wave.at(read.strobe) > vdd / 2) << bit for bit, wave in enumerate(outputs))


def count_correct(outputs, reads, vdd):
    """Bits that match, and a line for each read that went wrong."""
    correct, wrong = 0, []
    for read in reads:
        word = sampled_word(outputs, read, vdd)
        matching = BITS - bin(word ^ read.expected).count("1")
        correct += matching
        if matching < BITS:
            wrong.append(f"read {read.number} of word {read.address} gave {word:04X}, expected {read.expected:04X}")
    return correct, wrong


def gated_figure(folder, name):
    """The value of NAME_raw in figures.txt."""
    path = folder / "figures.txt"
    if not path.is_file():
        raise WaveError(f"{path}: no such file; the deck must print {name}_raw into it")
    found = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1].lower() == f"{name}_raw".lower():
            try:
                found.append(float(match[2]))
            except ValueError:
                raise WaveError(f"{path}:{number}: {name}_raw is '{match[2]}', not a number") from None
    if len(found) != 1 or not math.isfinite(found[0]):
        raise WaveError(f"{path}: {name}_raw must appear once as a finite number, found {found or 'none'}")
    return found[0]


def main():
    parser = argparse.ArgumentParser(description="Count the Q bits that read back as expected.")
    parser.add_argument("reads", type=Path, help="the bench's .reads file")
    parser.add_argument("--gate", metavar="NAME", help="print NAME from figures.txt only if every bit is correct")
    parser.add_argument("--discharged", metavar="NAME",
                        help="print NAME from figures.txt as a share of VDD, and withhold the --gate figure "
                             f"unless it is under {DISCHARGED} of VDD")
    parser.add_argument("--idle", action="store_true",
                        help="withhold the figure if a wordline, the replica wordline, SAE or WDEN passes "
                             f"{IDLE_LIMIT} V before the first access (wordlines.txt and control.txt)")
    options = parser.parse_args()
    try:
        folder, vdd = run_folder(), supply()
        reads = read_reads(options.reads)
        print(f"checking {len(reads)} reads of {BITS} bits from {folder / 'q.txt'} at vdd/2 = {vdd / 2:.4g} V")
        outputs = read_outputs(folder)
        correct, wrong = count_correct(outputs, reads, vdd)
        figure = gated_figure(folder, options.gate) if options.gate else None
        level = gated_figure(folder, options.discharged) / vdd if options.discharged else None
        if options.idle:
            name, peak, lead = check_idle(*read_power_up(folder), vdd)
    except WaveError as error:
        sys.exit(f"error: {error}")
    for line in wrong:
        print(line)
    total = len(reads) * BITS
    name_printed = options.gate or "bits_correct"

    # idle control before the first access
    if options.idle:
        print(f"idle_peak_mv = {peak * 1e3:.4f}")
        if lead is not None:
            print(f"hold_lead_ns = {lead * 1e9:.4f}")
        if peak > IDLE_LIMIT:
            print(f"{name_printed} is withheld because {name} reaches {peak:.3f} V before the first access, over {IDLE_LIMIT} V.")
            return

    # a supply that must be discharged while the figure is taken
    if options.discharged:
        print(f"{options.discharged}_fraction = {level:.6g}")
        if level >= DISCHARGED:
            print(f"{name_printed} is withheld because {options.discharged} reaches {level:.3f} of VDD, "
                  f"not under {DISCHARGED}.")
            return

    if options.gate is None:
        print(f"bits_correct = {correct}")
    elif correct == total:
        print(f"{options.gate} = {figure:.6g}")
    else:
        print(f"{options.gate} is withheld because {total - correct} of {total} bits read back wrong.")


if __name__ == "__main__":
    main()
