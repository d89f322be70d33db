"""The logic's bank search and reach check, on oscillator frequencies."""

import math

SEARCH_WINDOW = 2 ** 9
CHECK_WINDOW = 2 ** 11
CODES = 32


def count(freq, window, ndiv, fref):
    """FDIV edges in window reference cycles, without the synchroniser's spread."""
    if freq <= 0:
        raise ValueError(f"frequency {freq} is not positive")
    return math.floor(window * freq / (ndiv * fref))


def bank_search(freq, ndiv, fref):
    """Bank code that the logic settles on; freq(code) is the frequency at VI_MID."""
    code = 0
    for bit in (4, 3, 2, 1, 0):
        trial = code | 1 << bit
        measured = count(freq(trial), SEARCH_WINDOW, ndiv, fref)
        too_fast = trial < CODES // 2 and measured < SEARCH_WINDOW // 2
        if measured >= SEARCH_WINDOW or too_fast:
            code = trial

    best, best_error = None, None
    for neighbour in (code - 1, code, code + 1):
        if not 0 <= neighbour < CODES:
            continue
        error = abs(count(freq(neighbour), CHECK_WINDOW, ndiv, fref) - CHECK_WINDOW)
        # a tie measures again, and a second tie keeps the higher code
        if best is None or error < best_error or error == best_error:
            best, best_error = neighbour, error
    return best


def reach_counts(freq_lo, freq_hi, ndiv, fref):
    return (count(freq_lo, CHECK_WINDOW, ndiv, fref), count(freq_hi, CHECK_WINDOW, ndiv, fref))


def reach_ok(freq_lo, freq_hi, ndiv, fref, margin):
    """The reach check: the target lies margin counts inside the VI_LO and VI_HI counts."""
    low, high = reach_counts(freq_lo, freq_hi, ndiv, fref)
    return low + margin <= CHECK_WINDOW <= high - margin
