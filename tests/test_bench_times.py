# ----------------------------------------------------------------------
# test_bench_times.py   DR10 budget from the measured bench times
# ----------------------------------------------------------------------
"""doc/bench_times.rst lists what one pinned sign-off run of the integrator
spent: each deck's runs in processor seconds, and each step that is not a
deck in wall seconds on the run's two cores.  The decks share the two
cores, so the run's time on them is the steps plus half the deck seconds,
which must stay within 25 minutes, as must the run's own measured time.
"""

import csv
import io
import re

import pytest

from tests import spice_run

SHEET  = spice_run.ROOT / "doc" / "bench_times.rst"
BUDGET = 25 * 60              # s, the integrator run on 2 cores
CORES  = 2

DECK_HEADER = ["Bench", "Corner", "Runs", "Seconds"]
STEP_HEADER = ["Step", "Seconds"]
WALL        = re.compile(r"^The whole run took (\d+) s on the two cores\.", re.M)


class SheetError(ValueError):
    """A bench-times sheet that lacks a table or holds an unreadable row."""


def tables(text, header):
    """Rows of every csv-table whose :header: is the given one."""
    found = []
    blocks = re.split(r"(?m)^\.\. csv-table::.*$", text)[1:]
    for block in blocks:
        lines = block.splitlines()
        options = [line.strip() for line in lines if line.strip().startswith(":")]
        heads = [option for option in options if option.startswith(":header:")]
        if not heads:
            raise SheetError("a csv-table has no :header: option")
        names = next(csv.reader(io.StringIO(heads[0][len(":header:"):].strip()), skipinitialspace=True))
        if names != header:
            continue
        rows, started = [], False
        for line in lines[1:]:
            if not line.strip():
                if started:
                    break
                continue
            if line.strip().startswith(":"):
                continue
            if not line.startswith("   "):
                break
            started = True
            rows.append(next(csv.reader(io.StringIO(line.strip()), skipinitialspace=True)))
        found.append(rows)
    if not found:
        raise SheetError(f"no csv-table with the header {', '.join(header)}")
    return found


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SheetError(f"{what}: {text!r} is not a number") from None
    if value < 0:
        raise SheetError(f"{what}: {text!r} is negative")
    return value


def budget(text):
    """(deck processor seconds, step wall seconds, measured wall seconds) of the sheet."""
    decks = 0.0
    for rows in tables(text, DECK_HEADER):
        for row in rows:
            if len(row) != len(DECK_HEADER):
                raise SheetError(f"deck row {row} has {len(row)} fields, not {len(DECK_HEADER)}")
            number(row[2], f"runs of {row[0]}")
            decks += number(row[3], f"seconds of {row[0]} at {row[1]}")
    steps = 0.0
    for rows in tables(text, STEP_HEADER):
        for row in rows:
            if len(row) != len(STEP_HEADER):
                raise SheetError(f"step row {row} has {len(row)} fields, not {len(STEP_HEADER)}")
            steps += number(row[1], f"seconds of {row[0]}")
    walls = WALL.findall(text)
    if len(walls) != 1:
        raise SheetError("the sheet does not give the whole run's time once")
    return decks, steps, float(walls[0])


def on_two_cores(decks, steps):
    return steps + decks / CORES


# ----------------------------------------------------------------------
# The sheet against DR10
# ----------------------------------------------------------------------

# The 40 mismatch samples alone take about 17 of the 25 minutes
# (doc/bench_times.rst, section 4).
BUDGET_MISS = pytest.mark.xfail(strict=True, reason="pinned run of ab2917f: 2147 s measured, 2278 s listed, against 1500 s")


@BUDGET_MISS
def test_listed_times_sum_within_25_minutes_on_two_cores():
    decks, steps, _ = budget(SHEET.read_text())
    assert on_two_cores(decks, steps) <= BUDGET


@BUDGET_MISS
def test_measured_run_within_25_minutes():
    assert budget(SHEET.read_text())[2] <= BUDGET


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def sheet(deck_rows, step_rows, wall=1000):
    decks = "\n".join(f"   {row}" for row in deck_rows)
    steps = "\n".join(f"   {row}" for row in step_rows)
    return (".. csv-table::\n   :header: \"Bench\", \"Corner\", \"Runs\", \"Seconds\"\n   :widths: 30 20 20 30\n\n"
            f"{decks}\n\nSome words.\n\n"
            ".. csv-table::\n   :header: \"Step\", \"Seconds\"\n\n"
            f"{steps}\n\nThe whole run took {wall} s on the two cores.\n")


def test_reader_adds_every_row():
    text = sheet(["gain, tt, 1, 40", "mc, ss, 40, 1600.5"], ["drc, 8", "faults, 200"])
    assert budget(text) == (1640.5, 208.0, 1000.0)


@pytest.mark.parametrize("deck_seconds, fits", [(2 * (BUDGET - 100) + 2, False), (2 * (BUDGET - 100), True)])
def test_listed_times_just_past_the_budget(deck_seconds, fits):
    decks, steps, _ = budget(sheet([f"mc, ss, 40, {deck_seconds}"], ["faults, 100"]))
    assert (on_two_cores(decks, steps) <= BUDGET) is fits


@pytest.mark.parametrize("text, words", [
    (sheet(["gain, tt, 1, forty"], ["drc, 8"]), "not a number"),
    (sheet(["gain, tt, 40"], ["drc, 8"]), "fields"),
    (sheet(["gain, tt, 1, -4"], ["drc, 8"]), "negative"),
    (sheet(["gain, tt, 1, 40"], ["drc, 8"]).replace("The whole run took", "The run took"), "whole run"),
    ("no tables here\n", "no csv-table"),
    (".. csv-table::\n\n   a, b\n", "no :header:"),
])
def test_a_garbled_sheet_fails(text, words):
    with pytest.raises(SheetError, match=words):
        budget(text)


def test_a_missing_sheet_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        budget((tmp_path / "bench_times.rst").read_text())
