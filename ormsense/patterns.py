"""The calibration pattern set and the verify order of the read benches."""


def pattern_word(k):
    """Word k of the set: bit i is bit (i mod 3) of k."""
    return sum(((k >> (i % 3)) & 1) << i for i in range(8))


def row_word(row):
    """Row r holds word r >> 1, so each word sits on an even and an odd row."""
    return pattern_word(row >> 1)


def verify_order():
    """Twenty reads, each row right after a row that holds its complement word."""
    order = []
    for k in range(4):
        low, high = 2 * k, 15 - 2 * k
        order += [high, low, high - 1, low + 1, high]
    return order


USER_WORDS = [(6, 0xA5), (7, 0x5A), (8, 0x3C), (9, 0xC3)]
