from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import raw

CASES = Path(__file__).parent / "cases"
BINARY = CASES / "rc_lowpass_binary.raw"
ASCII = CASES / "rc_lowpass_ascii.raw"
BATCH = CASES / "rc_batch.raw"
TAU = 1e-6  # R1 C1 of the decks
T_EDGE = 1e-6


def _copy(tmp_path, source, edit):
    target = tmp_path / source.name
    target.write_bytes(edit(source.read_bytes()))
    return target


# FORMATS
def test_binary_and_ascii_of_one_run_agree():
    binary = raw.read(BINARY)
    text = raw.read(ASCII)
    assert [plot.plotname for plot in binary] == \
        ["Operating Point", "Transient Analysis", "AC Analysis"]
    assert [plot.plotname for plot in text] == [plot.plotname for plot in binary]
    for left, right in zip(binary, text):
        assert left.variables == right.variables
        assert left.points == right.points
        assert left.is_complex == right.is_complex
        for name in left.names:
            np.testing.assert_allclose(left[name], right[name], rtol=1e-13, atol=1e-30)


@pytest.mark.parametrize("path", [BINARY, ASCII, BATCH])
def test_transient_is_the_rc_step(path):
    plot = raw.select(raw.read(path), "transient")
    time = plot["time"]
    assert not plot.is_complex and plot.points == 102
    assert time[0] == 0 and time[-1] == pytest.approx(8e-6)

    after = time > T_EDGE + 0.05e-6
    expected = 1 - np.exp(-(time[after] - T_EDGE) / TAU)
    np.testing.assert_allclose(plot["v(out)"][after], expected, atol=3e-3)
    assert np.all(plot["v(out)"][time < T_EDGE] == 0)

    # the source delivers the current, so ngspice reports it negative
    np.testing.assert_allclose(plot["i(v1)"], -(plot["v(in)"] - plot["v(out)"]) / 1e3,
                               atol=1e-9)


@pytest.mark.parametrize("path", [BINARY, ASCII, BATCH])
def test_ac_is_the_rc_pole(path):
    plot = raw.select(raw.read(path), "ac")
    frequency = plot["frequency"]
    assert plot.is_complex and plot.points == 21
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e7)

    pole = 1 / (2 * np.pi * TAU)
    expected = 1 / (1 + 1j * frequency / pole)
    np.testing.assert_allclose(plot["v(out)"], expected, rtol=1e-9)


def test_operating_point():
    plot = raw.select(raw.read(BINARY), "operating")
    assert plot.points == 1
    assert plot["v(out)"][0] == 0


def test_lookup_ignores_case_and_accepts_aliases():
    plot = raw.select(raw.read(BINARY), "tran")
    reference = plot["v(out)"]
    for name in ("V(OUT)", "out", " v(Out) "):
        assert plot[name] is reference
    assert plot["v1#branch"] is plot["I(V1)"]
    assert "v(in)" in plot and "v(nothing)" not in plot


def test_unknown_variable_fails():
    plot = raw.select(raw.read(BINARY), "tran")
    with pytest.raises(MeasureError, match="no variable"):
        plot["v(nothing)"]
    with pytest.raises(MeasureError, match="no variable"):
        plot["i(r1)"]


def test_select_needs_exactly_one_plot():
    plots = raw.read(BINARY)
    with pytest.raises(MeasureError):
        raw.select(plots, "noise")
    with pytest.raises(MeasureError):
        raw.select(plots, "")


# BROKEN FILES
@pytest.mark.parametrize("cut, message", [
    (64, "20 of 21 points"),  # one whole complex point of four variables
    (10, "short last point"),
    (64 * 21, "0 of 21 points"),
])
def test_truncated_binary_fails(tmp_path, cut, message):
    path = _copy(tmp_path, BINARY, lambda blob: blob[:-cut])
    with pytest.raises(MeasureError, match="truncated") as error:
        raw.read(path)
    assert message in str(error.value)


def test_binary_cut_inside_first_plot_fails(tmp_path):
    start = BINARY.read_bytes().index(b"Transient Analysis")
    path = _copy(tmp_path, BINARY, lambda blob: blob[:start + 700])
    with pytest.raises(MeasureError):
        raw.read(path)


def test_binary_cut_inside_a_plot_that_is_followed_by_another_fails(tmp_path):
    blob = BINARY.read_bytes()
    second = blob.index(b"Title:", blob.index(b"Transient Analysis"))
    path = _copy(tmp_path, BINARY, lambda blob: blob[:second - 100] + blob[second:])
    with pytest.raises(MeasureError):
        raw.read(path)


@pytest.mark.parametrize("cut_lines", [1, 2, 5])
def test_truncated_ascii_fails(tmp_path, cut_lines):
    def cut(blob):
        lines = blob.rstrip(b"\n").split(b"\n")
        return b"\n".join(lines[:-cut_lines]) + b"\n"
    with pytest.raises(MeasureError, match="truncated"):
        raw.read(_copy(tmp_path, ASCII, cut))


def test_ascii_cut_inside_a_line_fails(tmp_path):
    with pytest.raises(MeasureError, match="truncated"):
        raw.read(_copy(tmp_path, ASCII, lambda blob: blob.rstrip(b"\n")[:-4]))


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 102", b"No. Points: l02"),
    (b"No. Points: 102", b"No. Pints: 102"),
    (b"Flags: real\n", b""),
    (b"Flags: real\n", b"Flags: real float\n"),
    (b"No. Variables: 4", b"No. Variables: 5"),
    (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage"),
    (b"\t2\tv(out)\tvoltage", b"\t2\tv(out)"),
    (b"Plotname: Transient Analysis\n", b"Plotname Transient Analysis\n"),
    (b"Title: rc low-pass", b"Tilte: rc low-pass"),
])
@pytest.mark.parametrize("source", [BINARY, ASCII])
def test_garbled_header_fails(tmp_path, source, old, new):
    def garble(blob):
        assert old in blob
        return blob.replace(old, new, 1)
    with pytest.raises(MeasureError):
        raw.read(_copy(tmp_path, source, garble))


def test_garbled_binary_marker_fails(tmp_path):
    with pytest.raises(MeasureError, match="Binary"):
        raw.read(_copy(tmp_path, BINARY, lambda blob: blob.replace(b"Binary:", b"Bianry:", 1)))


def test_more_points_than_declared_fails(tmp_path):
    def shrink(blob):
        return blob.replace(b"No. Points: 21", b"No. Points: 20", 1)
    with pytest.raises(MeasureError):
        raw.read(_copy(tmp_path, ASCII, shrink))
    with pytest.raises(MeasureError):
        raw.read(_copy(tmp_path, BINARY, shrink))


def test_garbled_ascii_value_fails(tmp_path):
    def garble(blob):
        start = blob.index(b"Values:", blob.index(b"Transient Analysis"))
        return blob[:start] + blob[start:].replace(b"e-10", b"x-10", 1)
    with pytest.raises(MeasureError, match="garbled"):
        raw.read(_copy(tmp_path, ASCII, garble))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        raw.read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasureError, match="empty"):
        raw.read(path)


def test_file_that_is_not_a_raw_file_fails():
    with pytest.raises(MeasureError):
        raw.read(CASES / "rc_lowpass.cir")


# REPEATED NAMES
def test_repeated_name_fails_unless_numbered(tmp_path):
    # the ascii case's transient plot with v(out) written again in place of i(v1)
    def repeat(blob):
        start = blob.index(b"Plotname: Transient Analysis")
        index = blob.index(b"i(v1)", start)
        return blob[:index] + b"V(OUT)" + blob[index + len(b"i(v1)"):]
    path = _copy(tmp_path, ASCII, repeat)
    with pytest.raises(MeasureError, match="appears twice"):
        raw.read(path)
    plot = raw.select(raw.read(path, number_repeats=True), "transient")
    original = raw.select(raw.read(ASCII), "transient")
    assert plot.names[-1].lower() == "v(out)_2"
    np.testing.assert_array_equal(plot["v(out)_2"], original["i(v1)"])
    np.testing.assert_array_equal(plot["v(out)"], original["v(out)"])
