import pytest

from kelvane import results

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_corners_become_columns(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "s21,ss_hot,9.1,dB,schematic\n"
                 "s21,tt,11.0,dB,schematic\ns21,tt sample 3,10.9,dB,schematic\n")
    lines = results.table(results.read([path]), ["tt", "ss_hot"], {"s21": "min"})
    assert lines[2] == "| s21 | dB | schematic | 11.0 | 9.1 | 9.1 at ss_hot |"
    assert len(lines) == 3


def test_missing_corner_fails(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "s21,ss_hot,9.1,dB,schematic\n")
    with pytest.raises(ValueError):
        results.table(results.read([path]), ["tt"])


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path, "values.csv", "figure;value\nnf;3\n")
    with pytest.raises(ValueError):
        results.read([path])


LIMITS = """
[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 8

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 5
"""


@pytest.mark.parametrize("first, second, expected", [
    ("s21,tt,11.0,dB,schematic\n", "s21,ss_hot,9.1,dB,schematic\n",
     "| s21 | dB | schematic | 11.0 | 9.1 | 9.1 at ss_hot |"),
    ("nf,tt,3.0,dB,schematic\n", "nf,ss_hot,4.0,dB,schematic\n",
     "| nf | dB | schematic | 3.0 | 4.0 | 4.0 at ss_hot |"),
])
def test_worst_corner_of_a_min_and_a_max_row_in_both_orders(tmp_path, first, second, expected):
    limits = results.senses([write(tmp_path, "limits.toml", LIMITS)])
    for text in (first + second, second + first):
        path = write(tmp_path, "values.csv", HEADER + text)
        lines = results.table(results.read([path]), ["tt", "ss_hot"], limits)
        assert lines[0].endswith("| worst |")
        assert lines[2] == expected


def test_single_corner_row_has_no_worst(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "idd,tt,11.8,mA,schematic\n")
    lines = results.table(results.read([path]), ["tt", "ss_hot"], {})
    assert lines[2] == "| idd | mA | schematic | 11.8 |  |  |"


def test_row_without_limit_fails(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "k,tt,30.2,,schematic\nk,ss_hot,30.4,,schematic\n")
    limits = results.senses([write(tmp_path, "limits.toml", LIMITS)])
    with pytest.raises(ValueError, match="no min or max"):
        results.table(results.read([path]), ["tt", "ss_hot"], limits)


def test_garbled_value_and_limits_fail(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "s21,tt,n/a,dB,schematic\ns21,ss_hot,9.1,dB,schematic\n")
    limits = results.senses([write(tmp_path, "limits.toml", LIMITS)])
    with pytest.raises(ValueError, match="n/a"):
        results.table(results.read([path]), ["tt", "ss_hot"], limits)
    with pytest.raises(ValueError):
        results.senses([write(tmp_path, "bad.toml", "[[spec]\nname = s21\n")])
    with pytest.raises(OSError):
        results.senses([str(tmp_path / "missing.toml")])
