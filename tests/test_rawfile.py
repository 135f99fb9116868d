# ---------------------------------------------------------------------------
# test_rawfile.py
# Raw reader against ngspice-written cases
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from zamlo.rawfile import RawFileError, read_plot, read_raw

RESISTANCE  = 1e3
CAPACITANCE = 1e-9


def _ascii_text(cases, name="rc_tran_ascii.raw"):
    return (cases / name).read_text()


def _write(tmp_path, text):
    path = tmp_path / "edited.raw"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def test_tran_binary_and_ascii_agree(cases):
    binary = read_plot(cases / "rc_tran_binary.raw")
    ascii = read_plot(cases / "rc_tran_ascii.raw")
    assert binary.plotname == ascii.plotname == "Transient Analysis"
    assert binary.names == ascii.names == ["time", "v(in)", "v(out)", "i(v1)"]
    assert not binary.complex and not ascii.complex
    assert binary.points == ascii.points > 100
    for name in binary.names:
        assert binary[name].dtype == float
        np.testing.assert_allclose(ascii[name], binary[name], rtol=1e-14, atol=1e-20)


def test_tran_vectors_in_order(cases):
    plot = read_plot(cases / "rc_tran_binary.raw")
    time = plot["time"]
    assert time[0] == 0 and np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(20e-6)
    np.testing.assert_allclose(plot["v(in)"], np.sin(2 * np.pi * 100e3 * time), atol=1e-9)
    np.testing.assert_allclose(plot["i(v1)"], -(plot["v(in)"] - plot["v(out)"]) / RESISTANCE,
                               rtol=1e-6, atol=1e-12)


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_ac_complex_matches_single_pole(cases, name):
    plot = read_plot(cases / name)
    assert plot.complex
    assert plot.names == ["frequency", "v(out)"]
    frequency = plot["frequency"]
    assert np.all(frequency.imag == 0)
    expected = 1 / (1 + 2j * np.pi * frequency.real * RESISTANCE * CAPACITANCE)
    np.testing.assert_allclose(plot["v(out)"], expected, rtol=1e-9)


def test_multi_plot_file(cases):
    plots = read_raw(cases / "rc_multi.raw")
    assert [plot.plotname for plot in plots] == [
        "Operating Point", "Transient Analysis", "AC Analysis"]
    assert [plot.complex for plot in plots] == [False, False, True]
    assert plots[0].points == 1
    assert read_plot(cases / "rc_multi.raw", "ac").names == ["frequency", "v(in)", "v(out)"]
    tran = read_plot(cases / "rc_multi.raw", "TRANSIENT")
    np.testing.assert_array_equal(tran["v(out)"], read_plot(cases / "rc_tran_binary.raw")["v(out)"])


def test_multi_plot_needs_a_name(cases):
    with pytest.raises(RawFileError, match="3 plots"):
        read_plot(cases / "rc_multi.raw")
    with pytest.raises(RawFileError, match="no plot named 'noise"):
        read_plot(cases / "rc_multi.raw", "noise")


def test_unknown_vector_lists_the_others(cases):
    plot = read_plot(cases / "rc_tran_binary.raw")
    with pytest.raises(KeyError, match="v\\(in\\), v\\(out\\)"):
        plot["v(vcm)"]


# ---------------------------------------------------------------------------
# Refused files
# ---------------------------------------------------------------------------

def test_error_is_a_value_error():
    assert issubclass(RawFileError, ValueError)


def test_truncated_binary(cases):
    path = cases / "rc_tran_truncated.raw"
    with pytest.raises(RawFileError, match="truncated") as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawFileError) as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


def test_truncated_ascii(cases, tmp_path):
    text = _ascii_text(cases)
    path = _write(tmp_path, text[: len(text) * 2 // 3])
    with pytest.raises(RawFileError, match="truncated|not understood"):
        read_raw(path)


@pytest.mark.parametrize("old, new", [
    ("No. Points:", "No Points"),
    ("Plotname:", "Plotname"),
    ("Flags: real", "Flags: real sideways"),
    ("\t1\tv(in)\tvoltage", "\tone\tv(in)\tvoltage"),
    ("Variables:\n", "Variables:\nrubbish\n"),
    ("No. Variables: 4", "No. Variables: four"),
])
def test_garbled_header(cases, tmp_path, old, new):
    text = _ascii_text(cases)
    assert old in text
    path = _write(tmp_path, text.replace(old, new, 1))
    with pytest.raises(RawFileError) as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("line, section", [
    ("No. Points:", "No. Points"),
    ("No. Variables:", "No. Variables"),
])
def test_missing_section(cases, tmp_path, line, section):
    text = _ascii_text(cases)
    kept = [row for row in text.split("\n") if not row.startswith(line)]
    with pytest.raises(RawFileError, match=section):
        read_raw(_write(tmp_path, "\n".join(kept)))


def test_missing_variables(cases, tmp_path):
    text = _ascii_text(cases)
    header, _, values = text.partition("Values:\n")
    header = header[: header.index("Variables:\n")]
    with pytest.raises(RawFileError, match="Variables"):
        read_raw(_write(tmp_path, header + "Values:\n" + values))


def test_zero_points(cases, tmp_path):
    text = _ascii_text(cases)
    header = text[: text.index("Values:\n")]
    points = next(row for row in header.split("\n") if row.startswith("No. Points:"))
    path = _write(tmp_path, header.replace(points, "No. Points: 0") + "Values:\n")
    with pytest.raises(RawFileError, match="0 points"):
        read_raw(path)


def test_nan_in_data(cases, tmp_path):
    text = _ascii_text(cases)
    values = text.index("Values:\n")
    point = text.index("\n 5\t", values) + len("\n 5\t")
    end = text.index("\n", point)
    path = _write(tmp_path, text[:point] + "nan" + text[end:])
    with pytest.raises(RawFileError, match="NaN"):
        read_raw(path)


def test_nan_in_binary_data(cases, tmp_path):
    content = bytearray((cases / "rc_tran_binary.raw").read_bytes())
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    content[start + 8 * 9:start + 8 * 10] = np.array([np.nan]).tobytes()
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(content))
    with pytest.raises(RawFileError, match="NaN.*v\\(in\\)"):
        read_raw(path)


def test_trailing_rubbish(cases, tmp_path):
    path = tmp_path / "tail.raw"
    path.write_bytes((cases / "rc_ac_binary.raw").read_bytes() + b"rubbish\n")
    with pytest.raises(RawFileError, match="not understood"):
        read_raw(path)
