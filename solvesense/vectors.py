"""Operand pairs of the adder load: the fixed-seed draw, the pre-run ripples, and their file form."""

import random
import re
from pathlib import Path

BITS = 8
MASK = (1 << BITS) - 1
COUNT = 200
HEADER = re.compile(r"^# written by `python -m solvesense vectors --seed (\d+)( --count (\d+))?`, seed (\d+)$")

# PRE-RUN
# Settling vectors first, then the rising full ripple (0 + 0 to FF + 01) and the falling one
# (FF + 01 to FF + 00), each in both operand orders.
SETTLING = [(0x00, 0x00), (0x5A, 0x3C), (0xA5, 0xC3), (0x0F, 0x0F)]
RIPPLES = {
    "rise_ab": ((0x00, 0x00), (0xFF, 0x01)),
    "fall_ab": ((0xFF, 0x01), (0xFF, 0x00)),
    "rise_ba": ((0x00, 0x00), (0x01, 0xFF)),
    "fall_ba": ((0x01, 0xFF), (0x00, 0xFF)),
}


class VectorError(ValueError):
    pass


def draw(seed, count=COUNT):
    """count operand pairs from seed, the first one 0 + 0."""
    generator = random.Random(seed)
    pairs = [(0, 0)]
    while len(pairs) < count:
        pairs.append((generator.getrandbits(BITS), generator.getrandbits(BITS)))
    return pairs


def text(seed, count=COUNT):
    option = "" if count == COUNT else f" --count {count}"
    lines = [f"# written by `python -m solvesense vectors --seed {seed}{option}`, seed {seed}"]
    lines += [f"{a:02X} {b:02X}" for a, b in draw(seed, count)]
    return "\n".join(lines) + "\n"


def write(path, seed, count=COUNT):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".part")
    partial.write_text(text(seed, count))
    partial.replace(path)


def read(path):
    """The operand pairs of a vectors file, with the seed its header names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise VectorError(f"cannot read {path}: {error.strerror}") from None
    if not lines or not HEADER.match(lines[0]):
        raise VectorError(f"{path}: the first line does not name the generator and its seed")
    seed = int(HEADER.match(lines[0]).group(1))
    pairs = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(r"[0-9A-Fa-f]{2}", field) for field in fields):
            raise VectorError(f"{path}:{number}: expected two hexadecimal bytes, found '{line.strip()}'")
        pairs.append((int(fields[0], 16), int(fields[1], 16)))
    if not pairs:
        raise VectorError(f"{path}: no operand pairs")
    if pairs[0] != (0, 0):
        raise VectorError(f"{path}: the draw must start from 0 + 0")
    return seed, pairs


def pre_run():
    """The pre-run sequence and the index of each ripple's second vector in it."""
    sequence = list(SETTLING)
    ripples = {}
    for name, (first, second) in RIPPLES.items():
        if sequence[-1] != first:
            sequence.append(first)
        sequence.append(second)
        ripples[name] = len(sequence) - 1
    return sequence, ripples


def outputs(a, b):
    """Expected S0 to S7 and COUT of a + b."""
    total = a + b
    return [(total >> bit) & 1 for bit in range(BITS + 1)]
