"""Tests of the wrdata reader and waveform measures."""

from pathlib import Path

import pytest

from zamsense.waves import WaveError, pick, read_wrdata

CASES = Path(__file__).parent / "cases" / "waves"


def test_pairs_by_name():
    waves = read_wrdata(CASES / "pairs.txt")
    assert list(waves) == ["v(a)", "v(b)"]
    assert waves["v(a)"].start == 0 and waves["v(a)"].stop == pytest.approx(6e-9)


def test_sample_interpolates():
    wave = read_wrdata(CASES / "pairs.txt")["v(a)"]
    assert wave.at(1.25e-9) == pytest.approx(0.45)
    assert wave.at(4.5e-9) == pytest.approx(0.9)
    assert wave.at(3e-9) == pytest.approx(1.8)


def test_sample_outside_span_fails():
    wave = read_wrdata(CASES / "pairs.txt")["v(a)"]
    with pytest.raises(WaveError, match="outside"):
        wave.at(6.1e-9)
    with pytest.raises(WaveError, match="outside"):
        wave.at(-1e-12)


def test_crossings_by_direction():
    wave = read_wrdata(CASES / "pairs.txt")["v(a)"]
    assert wave.crossings(0.9, "rise") == pytest.approx([1.5e-9])
    assert wave.crossings(0.9, "fall") == pytest.approx([4.5e-9])
    assert wave.crossings(0.9) == pytest.approx([1.5e-9, 4.5e-9])
    assert wave.crossings(0.45, "rise") == pytest.approx([1.25e-9])
    assert wave.crossings(0.45, "fall") == pytest.approx([4.75e-9])


def test_crossings_window():
    wave = read_wrdata(CASES / "pairs.txt")["v(b)"]
    assert wave.crossings(0.9, "rise", after=2e-9) == pytest.approx([4.5e-9])
    assert wave.crossings(0.9, "fall", after=2e-9) == []
    assert wave.crossings(0.9, before=3e-9) == pytest.approx([1.5e-9])


def test_maximum_window():
    wave = read_wrdata(CASES / "pairs.txt")["v(a)"]
    assert wave.maximum(before=1.5e-9) == pytest.approx(0.9)
    assert wave.maximum(after=4.75e-9) == pytest.approx(0.45)
    assert wave.maximum() == pytest.approx(1.8)


def test_single_scale_and_unnamed_agree():
    named = read_wrdata(CASES / "pairs.txt")
    single = read_wrdata(CASES / "single_scale.txt")
    unnamed = read_wrdata(CASES / "unnamed.txt")
    assert list(single) == ["v(a)", "v(b)"]
    assert list(unnamed) == ["0", "1"]
    for name, position in (("v(a)", "0"), ("v(b)", "1")):
        assert list(single[name].value) == list(named[name].value)
        assert list(unnamed[position].value) == list(named[name].value)


def test_pick_by_name_and_position():
    path = CASES / "pairs.txt"
    first, second = pick(read_wrdata(path), ["v(b)", "v(a)"], path)
    assert (first.name, second.name) == ("v(b)", "v(a)")
    assert first.at(0) == pytest.approx(1.8)
    path = CASES / "unnamed.txt"
    first, second = pick(read_wrdata(path), ["v(a)", "v(b)"], path)
    assert first.at(0) == pytest.approx(0) and second.name == "v(b)"


def test_pick_missing_vector_fails():
    path = CASES / "pairs.txt"
    with pytest.raises(WaveError, match=r"no vector v\(c\)"):
        pick(read_wrdata(path), ["v(a)", "v(c)"], path)
    path = CASES / "unnamed.txt"
    with pytest.raises(WaveError, match="2 unnamed vectors where 3"):
        pick(read_wrdata(path), ["v(a)", "v(b)", "v(c)"], path)


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "garbled.txt:5: not a line of finite numbers"),
    ("short_line.txt", "short_line.txt:6: 3 columns"),
    ("backwards.txt", "goes backwards"),
    ("header_only.txt", "no data"),
    ("not_finite.txt", "not_finite.txt:4: not a line of finite numbers"),
    ("wrong_header.txt", "header names 6 columns"),
    ("absent.txt", "no such file"),
])
def test_bad_files_fail(case, message):
    with pytest.raises(WaveError, match=message):
        read_wrdata(CASES / case)
