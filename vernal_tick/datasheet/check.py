# ==============================================================================
# check.py  CACE figures beside the second reading and signoff
# ==============================================================================

import dataclasses
import statistics

from vernal_tick.datasheet import reading, runs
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


# ------------------------------------------------------------------------------
# Mismatch spread
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Spread:
    """Frequency over the samples of one mismatch parameter that gave one."""
    parameter: str
    point: dict
    mean_hz: float
    sigma_hz: float
    ratio: float
    samples: int
    runs: int
    silent_seeds: tuple


def mismatch(parameters):
    return [parameter for parameter in parameters if parameter.collate == runs.SAMPLE_CONDITION]


def seed_order(seed):
    try:
        return int(seed)
    except ValueError:
        raise DatasheetError(f"seed {seed!r} is no whole number") from None


def spread(parameter, results, silent=()):
    """Mean, sigma and sigma over mean of the frequency at one mismatch point, with the seeds that gave none.

    Every sample of the parameter must be either a result or a silent
    sample, and at least two must give a frequency.
    """
    found = [columns(result)[0] for result in results if result.parameter == parameter.name]
    seeds = sorted((sample.seed for sample in silent if sample.parameter == parameter.name), key=seed_order)
    expected = len(parameter.folders)
    if len(found) + len(seeds) != expected:
        raise DatasheetError(f"{parameter.name}: {len(found)} samples with a frequency and {len(seeds)} without, "
                             f"but {expected} were run")
    if len(found) < 2:
        raise DatasheetError(f"{parameter.name}: {len(found)} of {expected} samples gave a frequency, "
                             f"too few for a spread")
    conditions = {name: values for name, values in parameter.conditions.items() if name != parameter.collate}
    if any(len(values) != 1 for values in conditions.values()):
        raise DatasheetError(f"{parameter.name}: a spread is stated at one point, but the conditions are "
                             f"{conditions}")
    mean = statistics.fmean(found)
    if not mean > 0:
        raise DatasheetError(f"{parameter.name}: mean frequency of {mean:g} Hz")
    sigma = statistics.stdev(found)
    point = {name: values[0] for name, values in conditions.items()}
    return Spread(parameter.name, point, mean, sigma, sigma / mean, len(found), expected, tuple(seeds))


def spreads(parameters, results, silent=()):
    """The spread of every mismatch parameter, in the datasheet's order."""
    return [spread(parameter, results, silent) for parameter in mismatch(parameters)]
