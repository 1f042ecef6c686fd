# ------------------------------------------------------------------------------
# procedure.py  successive-approximation trim search against a detector
# ------------------------------------------------------------------------------
BITS = (8, 4, 2, 1)
TRIALS = len(BITS) + 1
TOP_CODE = 15


class TrimError(Exception):
    """The detector raised or answered with something other than a bool."""


def search(wakes):
    """Runs the search the way rtl/trim_sar.sv does and returns (code, range_error, trials).

    wakes(code) gives WAKE after a detector reset at that code with VOUT held
    at the trim level, and trials lists every (code, wake) in the order tried.
    """
    trials = []

    def trial(code):
        try:
            wake = wakes(code)
        except Exception as error:
            raise TrimError(f"detector failed at code {code}: {error!r}") from error
        if not isinstance(wake, bool):
            raise TrimError(f"detector gave {wake!r} ({type(wake).__name__}) at code {code}, not a bool")
        trials.append((code, wake))
        return wake

    # A failed bit is cleared together with setting the next one, as in the
    # RTL, and after bit 0 nothing is set, so the fifth trial repeats the
    # final code.
    code = BITS[0]
    wake = trial(code)
    for bit, next_bit in zip(BITS, BITS[1:] + (0,)):
        if not wake:
            code &= ~bit
        code |= next_bit
        wake = trial(code)

    # range flag from the confirming trial alone
    range_error = (code == 0 and not wake) or (code == TOP_CODE and wake)
    return code, range_error, trials
