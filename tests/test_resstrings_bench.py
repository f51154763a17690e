# ----------------------------------------------------------------------
# test_resstrings_bench.py   Tap error post-processor of the string bench
# ----------------------------------------------------------------------

import math

import pytest

from benches import resstrings

HEADER = "s0 v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8)"


def divider(span=1.0, errors=None):
    """Nine node voltages of a string across ``span``, taps moved by the given shares."""
    errors = errors or {}
    return [span * (index / 8 + errors.get(index, 0.0)) for index in range(9)]


def write(folder, cell, voltages, header=None):
    prefix = cell[-1]
    names = header or " ".join([f"{prefix}0"] + [f"v({prefix}{index})" for index in range(9)])
    values = " ".join(f"{value:.10e}" for value in [voltages[0]] + list(voltages))
    path = folder / f"taps_{cell}.txt"
    path.write_text(f" {names}\n {values}\n")
    return path


# ----------------------------------------------------------------------
# Worst tap
# ----------------------------------------------------------------------

def test_ideal_divider_has_no_error():
    assert resstrings.worst_tap(divider(1.8))[1] == pytest.approx(0.0, abs=1e-12)


def test_error_just_past_the_limit_reads_past_it():
    _, error = resstrings.worst_tap(divider(1.0, {3: 0.00501}))
    assert error == pytest.approx(0.501, rel=1e-9)
    assert error > 0.5


def test_error_just_inside_the_limit_reads_inside_it():
    _, error = resstrings.worst_tap(divider(1.0, {3: -0.00499}))
    assert error == pytest.approx(0.499, rel=1e-9)
    assert error < 0.5


@pytest.mark.parametrize("low, high, worst", [(0.002, 0.001, 1), (0.001, 0.002, 7)])
def test_greater_of_two_errors_wins_in_either_order(low, high, worst):
    tap, error = resstrings.worst_tap(divider(1.0, {1: low, 7: high}))
    assert tap == worst
    assert error == pytest.approx(100 * max(low, high), rel=1e-9)


@pytest.mark.parametrize("first, second, worst", [(-0.003, 0.002, 2), (0.002, -0.003, 6)])
def test_a_negative_error_counts_by_its_size(first, second, worst):
    tap, error = resstrings.worst_tap(divider(1.0, {2: first, 6: second}))
    assert tap == worst
    assert error == pytest.approx(0.3, rel=1e-9)


def test_error_is_a_share_of_the_string_voltage_above_its_bottom():
    voltages = [0.5 + value for value in divider(1.0, {4: 0.001})]
    assert resstrings.tap_errors(voltages)[3] == pytest.approx(0.001, rel=1e-9)


@pytest.mark.parametrize("voltages", [
    divider(1.0)[:8],
    [0.0] * 9,
    list(reversed(divider(1.0))),
])
def test_no_error_from_a_short_flat_or_reversed_string(voltages):
    with pytest.raises(resstrings.TapError):
        resstrings.tap_errors(voltages)


# ----------------------------------------------------------------------
# Reading the deck's files
# ----------------------------------------------------------------------

def test_reads_columns_by_name(tmp_path):
    voltages = divider(1.8, {5: 0.0001})
    path = write(tmp_path, "resstring_xhigh_s", voltages)
    assert resstrings.read_nodes(path, "s") == pytest.approx(voltages, abs=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(resstrings.TapError, match="no such file"):
        resstrings.read_nodes(tmp_path / "taps_resstring_xhigh_s.txt", "s")


@pytest.mark.parametrize("text, reason", [
    ("", "0 lines"),
    (HEADER + "\n", "1 lines"),
    (HEADER + "\n" + " ".join(["0.1"] * 9) + "\n", "10 names but 9 values"),
    (HEADER.replace("v(s4)", "v(s9)") + "\n" + " ".join(["0.1"] * 10) + "\n", "no column v\\(s4\\)"),
    (HEADER + "\n" + " ".join(["0.1"] * 5 + ["abc"] + ["0.1"] * 4) + "\n", "not a number"),
    (HEADER + "\n" + " ".join(["0.1"] * 5 + ["nan"] + ["0.1"] * 4) + "\n", "not finite"),
    (HEADER + "\n" + " ".join(["0.1"] * 10) + "\n" + " ".join(["0.1"] * 10) + "\n", "3 lines"),
])
def test_garbled_file_fails(tmp_path, text, reason):
    path = tmp_path / "taps_resstring_xhigh_s.txt"
    path.write_text(text)
    with pytest.raises(resstrings.TapError, match=reason):
        resstrings.read_nodes(path, "s")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_prints_one_figure_per_string_in_order(tmp_path, capsys):
    shares = {"resstring_xhigh_s": 0.0001, "resstring_xhigh_m": 0.0003, "resstring_xhigh_l": 0.0002}
    for cell, share in shares.items():
        write(tmp_path, cell, divider(1.8, {4: share}))
    assert resstrings.main(str(tmp_path)) == 0
    printed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("tap_error_pct")]
    figures = [float(line.split("=")[1]) for line in printed]
    assert figures == pytest.approx([0.01, 0.03, 0.02], rel=1e-5)


def test_a_missing_string_fails_the_run(tmp_path, capsys):
    write(tmp_path, "resstring_xhigh_s", divider(1.8))
    write(tmp_path, "resstring_xhigh_l", divider(1.8))
    assert resstrings.main(str(tmp_path)) == 1
    captured = capsys.readouterr()
    assert "taps_resstring_xhigh_m.txt" in captured.err
    assert "tap_error_pct" not in captured.out


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert resstrings.main() == 2


def test_figures_are_finite_numbers(tmp_path, capsys):
    for cell in resstrings.STRINGS:
        write(tmp_path, cell, divider(1.62, {2: 1e-6}))
    assert resstrings.main(str(tmp_path)) == 0
    for line in capsys.readouterr().out.splitlines():
        if line.startswith("tap_error_pct"):
            assert math.isfinite(float(line.split("=")[1]))
