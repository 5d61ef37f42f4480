# ==============================================================================
# figures.py  swing, energy, savings and extremes of the studies
# ==============================================================================

from vernal_tick.studies.values import StudyError

# full swing at OUT, as the vol and voh rows of the specification
VOL_MAX_PCT = 10.0
VOH_MIN_PCT = 90.0

NO_OSCILLATION = "no oscillation"
NO_FULL_SWING  = "no full swing"


def energy_pj(power_nw, freq_hz):
    """Energy per cycle in pJ: nW over Hz is nJ, so the quotient is scaled by 1000."""
    if not freq_hz > 0:
        raise StudyError(f"frequency {freq_hz} Hz gives no energy per cycle")
    return 1e3 * power_nw / freq_hz


def saving_pct(with_part, without_part):
    """Power saved by a part, in percent of the power without it."""
    if not without_part > 0:
        raise StudyError(f"power {without_part} nW without the part gives no saving")
    return 100.0 * (without_part - with_part) / without_part


def difference_pct(value, reference):
    if not reference > 0:
        raise StudyError(f"reference {reference} gives no difference")
    return 100.0 * (value - reference) / reference


def out_status(reading):
    """'full swing', 'no full swing' or 'no oscillation' at OUT.

    OUT without figures while the ring node runs is no full swing, since
    the buffer never crossed its trip; a point where neither bench printed
    is no oscillation. Levels outside the vol and voh limits are no full swing.
    """
    if reading.out is None:
        return NO_OSCILLATION if reading.ring is None else NO_FULL_SWING
    if reading.out["vol"] > VOL_MAX_PCT or reading.out["voh"] < VOH_MIN_PCT:
        return NO_FULL_SWING
    return "full swing"


def full_swing(reading):
    return out_status(reading) == "full swing"


def extreme(pairs, greatest=True):
    """The (key, value) pair with the greatest or least value; ties keep the first."""
    pairs = list(pairs)
    if not pairs:
        raise StudyError("no values to pick from")
    chosen = pairs[0]
    for pair in pairs[1:]:
        if (pair[1] > chosen[1]) if greatest else (pair[1] < chosen[1]):
            chosen = pair
    return chosen


def within(value, reference, share):
    """Whether value lies within share of reference."""
    if not reference > 0:
        raise StudyError(f"reference {reference} is no figure")
    return abs(value / reference - 1) <= share + 1e-12
