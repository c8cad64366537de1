import numpy
import pytest

from kelvane import rawfile
from spice import CASES, failed, post, simulate


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    return simulate((CASES / "rc_raw.sp").read_text(), tmp_path_factory.mktemp("rc"))


def divider(frequency):
    # port1 of a 50 ohm source into 1 pF and 50 ohm (the 1 mohm series is negligible)
    load = 1 / (1 / 50.001 + 2j * numpy.pi * frequency * 1e-12)
    return load / (50 + load)


def test_binary_and_ascii_agree_with_circuit(raws):
    for name in ("rc_binary.raw", "rc_ascii.raw"):
        plots = rawfile.read(raws / name)
        assert len(plots) == 1
        plot = plots[0]
        assert plot.name == "AC Analysis" and plot.complex
        assert list(plot.vectors) == ["frequency", "v(port1)", "v(port2)"]
        frequency = plot.vector("frequency")
        assert frequency.dtype == float
        assert numpy.allclose(frequency, numpy.linspace(1e9, 2e9, 5), rtol=1e-12)
        assert numpy.allclose(plot.vector("V(PORT1)"), divider(frequency), rtol=1e-9)
        assert numpy.allclose(plot.vector("v(port2)"),
                              divider(frequency) * 50 / 50.001, rtol=1e-9)


def test_transient_real_and_supply_current_sign(raws):
    for name in ("rc_tran_binary.raw", "rc_tran_ascii.raw"):
        plot = rawfile.find(rawfile.read(raws / name), "time", "v(emf)", "i(vdd)")
        assert not plot.complex and plot.types["i(vdd)"] == "current"
        time = plot.vector("time")
        assert time[0] == 0 and time[-1] == pytest.approx(2e-9)
        assert numpy.allclose(plot.vector("v(emf)"), 0.1 * numpy.sin(2e9 * numpy.pi * time),
                              atol=1e-9)
        # 10 mA drawn from vdd reads negative: current into the + node
        assert numpy.allclose(plot.vector("i(vdd)"), -0.01, rtol=1e-9)


def test_appended_plots_of_both_layouts(raws):
    plots = rawfile.read(raws / "rc_multi.raw")
    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis",
                                             "Transient Analysis"]
    assert [plot.complex for plot in plots] == [False, True, False]
    # ngspice writes the plot's scale, here v(vdd), ahead of the vectors asked for
    assert list(plots[0].vectors)[-2:] == ["v(port1)", "i(vdd)"]
    assert plots[0].vector("i(vdd)")[0] == pytest.approx(-0.01, rel=1e-9)
    assert len(plots[1].vector("v(port2)")) == 3
    assert plots[2].title == "* 50 ohm divider with a shunt capacitor, written in every " \
                             "raw layout the reader takes"
    assert rawfile.find(plots, "time").name == "Transient Analysis"
    with pytest.raises(rawfile.RawError, match="no plot holds"):
        rawfile.find(plots, "v(nowhere)")
    with pytest.raises(rawfile.RawError, match="no vector"):
        plots[1].vector("v(port1)")


def cut(data, marker):
    return data[:data.index(marker)]


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw", "rc_multi.raw"])
def test_truncated_file_fails(raws, name, tmp_path):
    # a file whose last plot is ascii ends in a blank line: cut from its last value
    data = (raws / name).read_bytes()
    end = len(data) if name == "rc_binary.raw" else len(data.rstrip(b"\n"))
    for length in (end - 1, end - 9, end - 60, end // 2, 40):
        broken = tmp_path / name
        broken.write_bytes(data[:length])
        with pytest.raises(rawfile.RawError, match="truncated|garbled"):
            rawfile.read(broken)


def test_truncated_ascii_between_points_fails(raws):
    data = (raws / "rc_ascii.raw").read_bytes()
    with pytest.raises(rawfile.RawError, match="truncated values"):
        rawfile.parse(cut(data, b" 4\t"))


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
@pytest.mark.parametrize("old, new", [
    (b"No. Points: 5", b"No. Points: five"),
    (b"No. Points: 5", b"No. Pints: 5"),
    (b"No. Variables: 3", b"No. Variables: 4"),
    (b"Flags: complex", b"Flags: imaginary"),
    (b"\t1\tv(port1)", b"\t7\tv(port1)"),
    (b"Title:", b"Tit\x00e:"),
])
def test_garbled_header_fails(raws, name, old, new):
    data = (raws / name).read_bytes()
    assert old in data
    with pytest.raises(rawfile.RawError):
        rawfile.parse(data.replace(old, new, 1))


def test_header_with_more_points_than_data_fails(raws):
    for name in ("rc_binary.raw", "rc_ascii.raw"):
        data = (raws / name).read_bytes().replace(b"No. Points: 5", b"No. Points: 6")
        with pytest.raises(rawfile.RawError, match="truncated"):
            rawfile.parse(data)


def test_header_with_fewer_points_than_data_fails(raws):
    for name in ("rc_binary.raw", "rc_ascii.raw"):
        data = (raws / name).read_bytes().replace(b"No. Points: 5", b"No. Points: 4")
        with pytest.raises(rawfile.RawError, match="garbled|truncated"):
            rawfile.parse(data)


def test_unparsable_ascii_value_fails(raws):
    data = (raws / "rc_ascii.raw").read_bytes()
    line = data.split(b"\n")[-4]
    assert b"," in line
    with pytest.raises(rawfile.RawError, match="unparsable"):
        rawfile.parse(data.replace(line, line.replace(b"e", b"x", 1)))
    with pytest.raises(rawfile.RawError, match="unparsable"):
        rawfile.parse(data.replace(line, line.split(b",")[0]))


def test_missing_and_empty_file_fail(tmp_path):
    with pytest.raises(rawfile.RawError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawError, match="empty"):
        rawfile.read(tmp_path / "empty.raw")


def test_post_exits_on_truncated_raw(tmp_path):
    simulate((CASES / "twoport_sp.sp").read_text(), tmp_path)
    for name in ("sp_band_p2.raw", "sp_wide_p1.raw"):
        path = tmp_path / name
        good = path.read_bytes()
        path.write_bytes(good[:-20])
        assert failed(post("kelvane.sp", tmp_path))
        path.write_bytes(good)
    assert post("kelvane.sp", tmp_path).returncode == 0
