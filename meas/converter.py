import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .weight_fit import bits_matrix

STAGES = 14
WORD_BITS = 18
SUM_BITS = WORD_BITS + 4
CODE_UNITS = 256                   # weight and offset words a code
CUBIC_UNITS = 2**32                # cubic word per code^-2
OFFSET_ADDRESS = STAGES
CUBIC_ADDRESS = STAGES + 1
MID = 128

# fixed point of the third-order term, as in rtl/radix_converter.sv
QUARTER_SHIFT = 6                  # s - 128 in quarter codes
CUBE_LIMIT = 1023
CUBIC_SHIFT = 4                    # c in 2^-28 per code squared, rounded
SLOPE_SHIFT = 8                    # c x in 2^-22 per code
SQUARE_SHIFT = 8                   # x^2 in 16 codes squared
TERM_SHIFT = 10

WORD_LINE = re.compile(r"^\s*(\d+)\s+([+-]?\d+)\s*$")


class Words(NamedTuple):
    weights: tuple                 # b13 first, 1/256 code
    offset: int                    # 1/256 code, the middle code included
    cubic: int                     # 2^-32 per code squared

    def by_address(self):
        """Address and value of each word as the write port takes them: bit k's weight at k."""
        pairs = [(STAGES - 1 - k, weight) for k, weight in enumerate(self.weights)]
        return sorted(pairs) + [(OFFSET_ADDRESS, self.offset), (CUBIC_ADDRESS, self.cubic)]


def _in_word(value, name):
    low, high = -(2 ** (WORD_BITS - 1)), 2 ** (WORD_BITS - 1) - 1
    if not low <= value <= high:
        raise ValueError(f"{name} word {value} is outside the {WORD_BITS}-bit range {low} to {high}")
    return value


# FROM THE FIT
def words_of_fit(fit):
    """The converter's words for a weight fit: code = s + c (s - 128)^3, s = bits . w + offset."""
    if fit.mid != MID:
        raise ValueError(f"the converter centres its cubic at code {MID}, the fit at {fit.mid}")
    weights = tuple(_in_word(int(round(w * CODE_UNITS)), f"b{STAGES - 1 - k} weight")
                    for k, w in enumerate(fit.weights))
    if len(weights) != STAGES:
        raise ValueError(f"{len(weights)} weights, expected {STAGES}")
    return Words(weights, _in_word(int(round(fit.offset * CODE_UNITS)), "offset"),
                 _in_word(int(round(fit.cubic * CUBIC_UNITS)), "cubic"))


# WORDS FILE
def write_words(path, words):
    for address, value in words.by_address():
        _in_word(value, f"address {address}")
    with open(path, "w") as out:
        out.write("# radix converter words: address and value, weights and offset in 1/256 code, "
                  "cubic in 2^-32 per code squared\n")
        for address, value in words.by_address():
            out.write(f"{address} {value}\n")


def read_words(path):
    """Words of a file that gives every address from 0 to 15 exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no words file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0]
        if not text.strip():
            continue
        match = WORD_LINE.match(text)
        if not match:
            raise ValueError(f"{path}:{number}: not 'address value': {line.strip()}")
        address, value = int(match.group(1)), int(match.group(2))
        if address > CUBIC_ADDRESS:
            raise ValueError(f"{path}:{number}: no address {address}")
        if address in values:
            raise ValueError(f"{path}:{number}: address {address} given twice")
        values[address] = _in_word(value, f"{path}:{number}")
    missing = [address for address in range(CUBIC_ADDRESS + 1) if address not in values]
    if missing:
        raise ValueError(f"{path}: no word at address {', '.join(map(str, missing))}")
    return Words(tuple(values[STAGES - 1 - k] for k in range(STAGES)), values[OFFSET_ADDRESS],
                 values[CUBIC_ADDRESS])


# ARITHMETIC
def totals(bits, words):
    """s + c (s - 128)^3 + 1/2 code in 1/256 code, before the final shift, bit for bit with the
    converter's registers; a sum that its registers would wrap is refused."""
    weights = np.array(words.weights, dtype=np.int64)
    weighted = bits_matrix(bits).astype(np.int64) @ weights + words.offset
    if np.any(np.abs(weighted) >= 2 ** (SUM_BITS - 2)):
        raise ValueError("a weighted sum leaves the converter's sum register")
    quarter = (weighted - MID * CODE_UNITS + 2 ** (QUARTER_SHIFT - 1)) >> QUARTER_SHIFT
    cube_input = np.clip(quarter, -CUBE_LIMIT, CUBE_LIMIT)
    cubic = (words.cubic + 2 ** (CUBIC_SHIFT - 1)) >> CUBIC_SHIFT
    slope = (cubic * cube_input) >> SLOPE_SHIFT
    square = (cube_input * cube_input) >> SQUARE_SHIFT
    correction = (slope * square) >> TERM_SHIFT
    return weighted + correction + CODE_UNITS // 2


def codes(bits, words):
    """The converter's 8-bit codes."""
    return np.clip(totals(bits, words) >> 8, 0, 255).astype(int)
