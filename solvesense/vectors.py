"""Operand pairs of the adder load: the fixed-seed draw, the pre-run ripples, and their file form."""

import random
import re
from pathlib import Path

BITS = 8
MASK = (1 << BITS) - 1
COUNT = 200
HEADER = re.compile(r"^# written by `python -m solvesense vectors --seed (\d+)( --count (\d+))?`, seed (\d+)$")
HANDSHAKE_HEADER = "# written by `python -m solvesense vectors --handshake`, the handshake sequence"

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


# HANDSHAKE SEQUENCE
# Each pair with its role, after the pair before it. The first pair is the power-on state and gets no
# trigger. It holds both full ripples in both operand orders after different predecessors (R18),
# pairs that change no output, single-bit changes, long after long, long after short and no change
# after long.
HANDSHAKE = [
    (0x00, 0x00, "power-on state, no trigger"),
    (0x00, 0x00, "no change, first trigger"),
    (0xFF, 0x01, "rising full ripple, A then B, after 0 + 0"),
    (0xFF, 0x00, "falling full ripple, A then B, after the rising one: long after long"),
    (0xFF, 0x00, "no change after long"),
    (0xFF, 0x01, "rising full ripple after FF + 00, a one-bit change"),
    (0xFF, 0x01, "no change after long"),
    (0x00, 0x00, "one carry: short after long"),
    (0x01, 0xFF, "rising full ripple, B then A, after 0 + 0"),
    (0x00, 0xFF, "falling full ripple, B then A, after the rising one: long after long"),
    (0x00, 0xFE, "single-bit change of S0: short after long"),
    (0x00, 0xFF, "single-bit change back: short after short"),
    (0x01, 0xFF, "rising full ripple, B then A, after 00 + FF: long after short"),
    (0x01, 0xFE, "falling full ripple, B then A, a one-bit change of B"),
    (0x0F, 0xF0, "operands change, no output changes: after long"),
    (0xF0, 0x0F, "operands change, no output changes: after no change"),
    (0x7F, 0x81, "rising full ripple, A then B, after F0 + 0F"),
    (0xFF, 0x00, "falling full ripple, A then B, after 7F + 81"),
    (0x80, 0x80, "one carry, every output changes"),
    (0x7F, 0x01, "rising 7-bit ripple"),
    (0x7F, 0x00, "falling 7-bit ripple: long after long"),
    (0xAA, 0x55, "single output change (S7), no carry"),
    (0xFF, 0x01, "rising full ripple, A then B, after AA + 55: long after short"),
    (0x00, 0xFF, "falling full ripple, B then A, after FF + 01"),
    (0x00, 0x00, "eight outputs change, no carry: short after long"),
]


class VectorError(ValueError):
    pass


def draw(seed, count=COUNT):
    """count operand pairs from seed, the first one 0 + 0."""
    if count < 1:
        raise VectorError(f"a draw holds at least one pair, not {count}")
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
    content = text(seed, count)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".part")
    partial.write_text(content)
    partial.replace(path)


def handshake_text():
    lines = [HANDSHAKE_HEADER]
    lines += [f"{a:02X} {b:02X}  # {role}" for a, b, role in HANDSHAKE]
    return "\n".join(lines) + "\n"


def write_handshake(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".part")
    partial.write_text(handshake_text())
    partial.replace(path)


def read(path):
    """The operand pairs of a vectors file, with the seed its header names (None for the handshake sequence).

    A pair may carry a comment after '#'.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise VectorError(f"cannot read {path}: {error.strerror}") from None
    if lines and lines[0] == HANDSHAKE_HEADER:
        seed = None
    elif lines and HEADER.match(lines[0]):
        seed = int(HEADER.match(lines[0]).group(1))
    else:
        raise VectorError(f"{path}: the first line does not name the generator and its seed")
    pairs = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split("#", 1)[0].split()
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
