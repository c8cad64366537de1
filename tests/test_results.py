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
    lines = results.table(results.read([path]), ["tt", "ss_hot"])
    assert lines[2] == "| s21 | dB | schematic | 11.0 | 9.1 |"
    assert len(lines) == 3


def test_missing_corner_fails(tmp_path):
    path = write(tmp_path, "values.csv", HEADER + "s21,ss_hot,9.1,dB,schematic\n")
    with pytest.raises(ValueError):
        results.table(results.read([path]), ["tt"])


def test_garbled_table_fails(tmp_path):
    path = write(tmp_path, "values.csv", "figure;value\nnf;3\n")
    with pytest.raises(ValueError):
        results.read([path])
