# ------------------------------------------------------------------------------
# trim.py   production trim codes and procedure
# ------------------------------------------------------------------------------

import dataclasses
import math

from .measure import closest

TARGET_HZ        = 1.0e6
TARGET_PEAK      = 0.250    # V, at OUT
BANK_RATIO       = 103      # C(32)/dC of each frequency bank in the loop, fitted from osc on the extracted core
FTRIM_MID        = 32
FTRIM_CODES      = 64
ATRIM_NOMINAL    = 4
# Ic of the bias block's divider, (18 + k)/(25 - k) units of one size, over its
# value at the nominal code. The bias bench checks the law at every corner.
ATRIM_TABLE      = tuple((18 + code) * (25 - ATRIM_NOMINAL) / ((25 - code) * (18 + ATRIM_NOMINAL))
                         for code in range(8))
# keeps the held amplitude's -2.8 % and +3.4 % over supply and temperature inside 200 to 300 mV
PEAK_LOW         = 0.206    # V, at OUT
PEAK_HIGH        = 0.290


class TrimRangeError(ValueError):
    def __init__(self, message, result=None):
        super().__init__(message)
        self.result = result    # the refused trim, where it got as far as the final codes


@dataclasses.dataclass(frozen=True)
class Step:
    ftrim: int
    atrim: int
    frequency: float
    peak: float


@dataclasses.dataclass(frozen=True)
class Result:
    ftrim: int
    atrim: int
    frequency: float        # Hz, at both final codes
    peak: float             # V, at both final codes
    peak_nominal: float     # V, at ATRIM 4 and the FTRIM that the frequency trim chose
    steps: tuple            # every run, in order


def _round(value):
    return math.floor(value + 0.5)


# ==============================================================================
# Frequency code
# ==============================================================================

def ftrim_exact(frequency, code=FTRIM_MID, ratio=BANK_RATIO, target=TARGET_HZ):
    """Code that gives the target, from a frequency measured at code.

    The period is linear in the code, T(k) = T(32) (1 + (k - 32)/ratio), so
    seen from any code the ratio is ratio + code - 32.
    """
    if frequency <= 0 or target <= 0:
        raise ValueError("frequencies must be positive")
    return code + (ratio + code - FTRIM_MID) * (frequency / target - 1)


def ftrim_code(f32, ratio=BANK_RATIO, target=TARGET_HZ):
    exact = ftrim_exact(f32, FTRIM_MID, ratio, target)
    code = _round(exact)
    if not 0 <= code < FTRIM_CODES:
        raise TrimRangeError(f"{f32 / 1e6:.5g} MHz at code {FTRIM_MID} asks for FTRIM {exact:.2f}, "
                             f"outside 0 to {FTRIM_CODES - 1}: the frequency is outside the trim range")
    return code


def ftrim_retry(code, frequency, ratio=BANK_RATIO, target=TARGET_HZ):
    """The code one step toward the target, or None within half a step or at the end of the range."""
    if abs(ftrim_exact(frequency, code, ratio, target) - code) <= 0.5:
        return None
    other = code + 1 if frequency > target else code - 1
    return other if 0 <= other < FTRIM_CODES else None


# ==============================================================================
# Amplitude code
# ==============================================================================

def atrim_code(peak, table=ATRIM_TABLE, nominal=ATRIM_NOMINAL, target=TARGET_PEAK):
    """Code whose predicted peak lies closest to the target, from the peak at the nominal code.

    A peak beyond the reach of the table gets the end code nearer the target.
    """
    if peak <= 0:
        raise ValueError("the measured peak must be positive")
    if len(table) < 2 or not 0 <= nominal < len(table) or any(value <= 0 for value in table):
        raise ValueError("the table needs two or more positive values, the nominal code's among them")
    predicted = [peak * value / table[nominal] for value in table]
    return closest(predicted, target)


# ==============================================================================
# Procedure
# ==============================================================================

def production_trim(measure, ratio=BANK_RATIO, table=ATRIM_TABLE, target=TARGET_HZ, target_peak=TARGET_PEAK,
                    log=None):
    """Frequency first, then amplitude. A part whose peak at the final codes lies outside the window is refused.

    measure(ftrim, atrim) runs the macro with both codes applied while disabled
    and then released, and returns (frequency in Hz, peak in V).
    """
    steps = []

    # A pair of codes already run is not simulated again.
    def run(ftrim, atrim):
        for step in steps:
            if (step.ftrim, step.atrim) == (ftrim, atrim):
                return step
        frequency, peak = measure(ftrim, atrim)
        steps.append(Step(ftrim, atrim, frequency, peak))
        if log:
            log(f"FTRIM {ftrim:2d}  ATRIM {atrim}  {frequency / 1e6:.6f} MHz  {peak * 1e3:.2f} mV")
        return steps[-1]

    # frequency
    f32 = run(FTRIM_MID, ATRIM_NOMINAL).frequency
    chosen = run(ftrim_code(f32, ratio, target), ATRIM_NOMINAL)
    other = ftrim_retry(chosen.ftrim, chosen.frequency, ratio, target)
    if other is not None:
        tried = [chosen, run(other, ATRIM_NOMINAL)]
        chosen = tried[closest([step.frequency for step in tried], target)]

    # amplitude
    atrim = atrim_code(chosen.peak, table, ATRIM_NOMINAL, target_peak)
    final = chosen if atrim == ATRIM_NOMINAL else run(chosen.ftrim, atrim)

    # The amplitude code moves the loop's excess phase, and with it the
    # frequency, so the frequency is verified again at the final ATRIM.
    other = ftrim_retry(final.ftrim, final.frequency, ratio, target)
    if other is not None:
        tried = [final, run(other, final.atrim)]
        final = tried[closest([step.frequency for step in tried], target)]

    # amplitude window
    result = Result(final.ftrim, final.atrim, final.frequency, final.peak, chosen.peak, tuple(steps))
    if not PEAK_LOW <= final.peak <= PEAK_HIGH:
        raise TrimRangeError(f"{final.peak * 1e3:.4g} mV verified at FTRIM {final.ftrim}  ATRIM {final.atrim} "
                             f"({chosen.peak * 1e3:.4g} mV at FTRIM {chosen.ftrim}  ATRIM {ATRIM_NOMINAL}) "
                             f"lies outside {PEAK_LOW * 1e3:g} to {PEAK_HIGH * 1e3:g} mV", result)
    return result
