# ==============================================================================
# check.py  CACE figures beside the second reading and signoff
# ==============================================================================

import dataclasses
import statistics

from vernal_tick.datasheet import reading
from vernal_tick.datasheet.runs import DatasheetError

READING_LIMIT_PCT = 1.0
SIGNOFF_LIMIT_PCT = 2.0

# columns of the template's result line that the second reading repeats
FREQ_COLUMN  = 0
POWER_COLUMN = 1

TYPICAL = {"corner": "tt", "temperature": "27", "vdd": "1.2"}


@dataclasses.dataclass(frozen=True)
class Row:
    """One run: CACE's figures, the second reading's, and their differences in percent."""
    result: object
    freq_hz: float
    power_w: float
    second: object
    freq_pct: float
    power_pct: float
    agrees: bool


def columns(result):
    values = list(result.values.values())
    return values[FREQ_COLUMN], values[POWER_COLUMN]


def second_readings(results):
    """Every run read again from its raw vectors, at the supply of its conditions."""
    rows = []
    for result in results:
        try:
            supply = float(result.conditions["vdd"])
        except (KeyError, ValueError):
            raise DatasheetError(f"{result.folder}: no supply among the conditions {result.conditions}") from None
        freq_hz, power_w = columns(result)
        try:
            second = reading.read(result.raw, supply)
            compared = reading.compare(second, freq_hz, power_w, READING_LIMIT_PCT)
        except reading.ReadingError as error:
            raise DatasheetError(f"{result.folder}: {error}") from None
        rows.append(Row(result, freq_hz, power_w, second, *compared))
    return rows


def typical(rows):
    """The run at tt, 27 C, 1.2 V of the parameter that holds freq_tt."""
    found = [row for row in rows if row.result.parameter == "tran_typical"
             and all(row.result.conditions.get(name) == value for name, value in TYPICAL.items())]
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} runs at tt, 27 C, 1.2 V in tran_typical, expected one")
    return found[0]


def against_signoff(row, freq_hz, power_nw):
    """(frequency, power) differences in percent of the second reading from signoff's freq_tt and power_tt."""
    try:
        compared = reading.compare(row.second, freq_hz, power_nw * 1e-9, SIGNOFF_LIMIT_PCT)
    except reading.ReadingError as error:
        raise DatasheetError(f"signoff's figures at tt, 27 C, 1.2 V: {error}") from None
    return compared.freq_pct, compared.power_pct


def spread(results, parameter="freq_mismatch"):
    """(mean, sigma, sigma over mean, count) of the frequency over the mismatch samples."""
    found = [columns(result)[0] for result in results if result.parameter == parameter]
    if len(found) < 2:
        raise DatasheetError(f"{parameter}: {len(found)} samples, too few for a spread")
    mean = statistics.fmean(found)
    sigma = statistics.stdev(found)
    return mean, sigma, sigma / mean, len(found)
