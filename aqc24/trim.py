"""Choosing the trim code, and the worst of a set of figures."""

import math

CODES = tuple(range(8))
REPEAT_DB = 0.01


def bits(code):
    """Levels of trim0, trim1 and trim2 (the MSB) for a code, as 0 or 1."""
    if code not in CODES:
        raise ValueError(f"no trim code {code}")
    return [(code >> bit) & 1 for bit in range(3)]


def best_code(s31_db):
    """The code of least S31 (dB). Every code must be there; a tie goes to the lower code."""
    missing = [code for code in CODES if code not in s31_db]
    if missing:
        raise ValueError(f"the search has no S31 for codes {missing}")
    if not all(math.isfinite(value) for value in s31_db.values()):
        raise ValueError("the search holds a value that is not finite")
    return min(CODES, key=lambda code: (s31_db[code], code))


def check_repeat(searched_db, repeated_db):
    """The measuring run must see the draw that the search saw."""
    if not abs(searched_db - repeated_db) <= REPEAT_DB:
        raise ValueError(f"S31 at the chosen code was {searched_db:.3f} dB in the search and "
                         f"{repeated_db:.3f} dB in the measuring run")


def worst(values, highest=True):
    """The worst of a set of figures: the highest (or the lowest), whatever their order."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("no finite figures to take the worst of")
    return max(values) if highest else min(values)


def neighbour(s31_db, code):
    """The code next to the chosen one on the far side of the ideal balance: the neighbour of lower S31."""
    beside = [other for other in (code - 1, code + 1) if other in CODES]
    if code not in CODES or not beside or any(other not in s31_db for other in beside):
        raise ValueError(f"no neighbour of code {code} in the search")
    return min(beside, key=lambda other: (s31_db[other], other))


def half_step_db(chosen, next_code):
    """S31 half way between two codes, from their complex S31: what a part whose balance falls there gets."""
    value = abs(complex(next_code) - complex(chosen)) / 2
    if not math.isfinite(value) or value <= 0:
        raise ValueError("the two codes give the same S31")
    return 20 * math.log10(value)
