import numpy
import pytest

from kelvane import stage


def test_s11_from_the_port_voltage():
    # 1 V behind 50 ohm: a 150 ohm load reads 0.75 V, reflection 0.5; a matched one 0.5 V
    assert stage.s11_db(0.75) == pytest.approx(20 * numpy.log10(0.5), abs=1e-9)
    assert stage.s11_db(0.25 + 0j) == pytest.approx(20 * numpy.log10(0.5), abs=1e-9)
    assert stage.s11_db(0.55) == pytest.approx(-20, abs=1e-9)


def test_ladder_steps_counts_whole_steps():
    time = numpy.linspace(0, 20e-9 + 30 * 30 / 2.44e9, 100)
    assert stage.ladder_steps(time, 20e-9, 2.44e9, 30) == 30
    with pytest.raises(stage.StageError):
        stage.ladder_steps(numpy.linspace(0, 10e-9, 10), 20e-9, 2.44e9, 30)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(stage.StageError):
        stage.configurations(tmp_path)


def test_configurations_stop_at_the_first_gap(tmp_path):
    for index in (0, 1, 3):
        (tmp_path / f"stage_op_{index}.raw").write_bytes(b"")
    assert stage.configurations(tmp_path) == 2
