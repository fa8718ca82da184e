"""Ternary reference: what the array stores and which words a key matches."""

DIGITS = 8
WORDS = 16


def encode(value, care):
    """The stored cell bits (d of cell A, d of cell B) of each digit, digit 0 first."""
    cells = []
    for digit in range(DIGITS):
        v, c = (value >> digit) & 1, (care >> digit) & 1
        cells.append((c & (1 - v), c & v))
    return cells


def matches(value, care, key):
    """A word matches where every digit it cares about equals the key."""
    return ((value ^ key) & care & 0xFF) == 0


def flags(words, key):
    """Match flag of every word, word 0 first; words is [(value, care)]."""
    return [int(matches(value, care, key)) for value, care in words]


def cell_matches(cells, key):
    """The same decision from the stored cell bits, as the read stacks make it."""
    for digit, (a, b) in enumerate(cells):
        bit = (key >> digit) & 1
        if (a and bit) or (b and not bit):
            return False
    return True
