# ----------------------------------------------------------------------
# test_datasheet.py   Figure tables from sign-off values
# ----------------------------------------------------------------------

import pytest

from brasc import datasheet

LIMITS = {
    "ratio": {"name": "ratio", "max": 2.0, "unit": "%"},
    "rout":  {"name": "rout", "min": 1.0, "unit": "Mohm", "stretch": True},
    "g1":    {"name": "g1", "min": 0.196, "max": 0.204},
}


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def status(lines, name):
    return {(row, where): (value, state) for row, where, value, _, _, _, state in lines}[name]


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(path)


def test_no_values_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no values"):
        datasheet.read_values(write(tmp_path, []))


@pytest.mark.parametrize("line", ["ratio,tt,0.1,%", "ratio,tt,abc,%,layout", "ratio,tt,nan,%,layout"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path, [line]))


# the header is line 1, so the bad row after two good ones is line 4
@pytest.mark.parametrize("line", ["ratio,tt,0.1,%", "ratio,tt,abc,%,layout", "ratio,tt,inf,%,layout"])
def test_garbled_line_after_good_ones_names_its_line(tmp_path, line):
    path = write(tmp_path, ["ratio,tt,0.1,%,layout", "ratio,ss,0.2,%,layout", line, "ratio,ff,0.3,%,layout"])
    with pytest.raises(datasheet.DatasheetError, match=r"values\.csv:4: "):
        datasheet.read_values(path)


def test_value_just_past_a_max_is_missed(tmp_path):
    records = datasheet.read_values(write(tmp_path, ["ratio,tt,2.0001,%,layout", "ratio,ss,2.0,%,layout"]))
    lines = datasheet.summary(records, LIMITS)
    assert status(lines, ("ratio", "tt")) == (2.0001, "missed")
    assert status(lines, ("ratio", "ss")) == (2.0, "met")


def test_value_just_past_a_min_is_missed_and_stretch_marked(tmp_path):
    records = datasheet.read_values(write(tmp_path, ["rout,tt,0.9999,Mohm,layout"]))
    assert status(datasheet.summary(records, LIMITS), ("rout", "tt")) == (0.9999, "missed (stretch)")


@pytest.mark.parametrize("order", [("0.5", "1.5"), ("1.5", "0.5")])
def test_worst_against_a_max_is_the_greatest(tmp_path, order):
    records = datasheet.read_values(write(tmp_path, [f"ratio,tt,{value},%,layout" for value in order]))
    assert status(datasheet.summary(records, LIMITS), ("ratio", "tt"))[0] == 1.5


@pytest.mark.parametrize("order", [("30", "3"), ("3", "30")])
def test_worst_against_a_min_is_the_least(tmp_path, order):
    records = datasheet.read_values(write(tmp_path, [f"rout,ff,{value},Mohm,layout" for value in order]))
    assert status(datasheet.summary(records, LIMITS), ("rout", "ff"))[0] == 3.0


@pytest.mark.parametrize("order", [("0.1955", "0.2035"), ("0.2035", "0.1955")])
def test_worst_against_a_window_is_the_farthest_out(tmp_path, order):
    records = datasheet.read_values(write(tmp_path, [f"g1,tt,{value},,layout" for value in order]))
    assert status(datasheet.summary(records, LIMITS), ("g1", "tt")) == (0.1955, "missed")


def test_unknown_row_fails(tmp_path):
    records = datasheet.read_values(write(tmp_path, ["gain,tt,50,dB,layout"]))
    with pytest.raises(datasheet.DatasheetError, match="gain"):
        datasheet.summary(records, LIMITS)


def test_sample_place_with_a_comma_is_read(tmp_path):
    records = datasheet.read_values(write(tmp_path, ['ratio,"tt, sigma of 30 samples",0.2,%,layout']))
    assert records[0][1] == "tt, sigma of 30 samples"


def test_command_line_fails_without_values(tmp_path, capsys):
    assert datasheet.main(["primitives", "--values", str(tmp_path / "none.csv"),
                           "--out", str(tmp_path / "out.rst")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_rows_of_the_limits_file_and_the_configuration_join(tmp_path):
    locked, own = tmp_path / "x.limits.toml", tmp_path / "x.toml"
    locked.write_text('[[spec]]\nname = "g1"\nfigure = "caps.g1"\nmin = 0.196\n')
    own.write_text('[[spec]]\nname = "reset_diff"\nfigure = "reset.diff_mv"\nmax = 1.0\n')
    assert sorted(datasheet.read_limits(locked, own)) == ["g1", "reset_diff"]


def test_a_row_given_in_both_files_fails(tmp_path):
    locked, own = tmp_path / "x.limits.toml", tmp_path / "x.toml"
    for path in (locked, own):
        path.write_text('[[spec]]\nname = "g1"\nfigure = "caps.g1"\nmin = 0.196\n')
    with pytest.raises(datasheet.DatasheetError, match="row g1 is given twice"):
        datasheet.read_limits(locked, own)
