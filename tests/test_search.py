"""Offset search and delay measurement tests."""

import re
from pathlib import Path

import numpy as np
import pytest

from zamsense import search

CASES = Path(__file__).parent / "cases" / "aging"
COMPARATORS = CASES / "ideal_comparator.spice"


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* ideal comparators need no models\n.temp 27\n.param vdd=1.8\n")
    return path


# Offset search on ideal comparators

@pytest.mark.parametrize("cell, offset", [("zam_sa", 7e-3), ("zam_sa_minus", -7e-3)])
def test_known_offset_is_found(cell, offset, header, tmp_path):
    print(f"searching {cell}")
    found = search.find_offset(header, COMPARATORS, tmp_path, cell)
    print(f"{cell}: {found * 1e3:.3f} mV")
    assert found == pytest.approx(offset, abs=0.1e-3)


def test_previous_output_does_not_move_an_ideal_comparator(header, tmp_path):
    print("searching from a previous 1")
    assert search.find_offset(header, COMPARATORS, tmp_path, previous=1) == pytest.approx(7e-3, abs=0.1e-3)


def test_offset_outside_range_fails(header, tmp_path):
    print("searching a comparator beyond the range")
    with pytest.raises(search.SimulationError, match="outside the range"):
        search.find_offset(header, COMPARATORS, tmp_path, "zam_sa_far")


def test_missing_inputs_fail(header, tmp_path):
    print("searching with missing files and cells")
    with pytest.raises(search.SimulationError, match="is missing"):
        search.find_offset(header, tmp_path / "absent.spice", tmp_path)
    with pytest.raises(search.SimulationError, match="is missing"):
        search.find_offset(tmp_path / "absent.spice", COMPARATORS, tmp_path)
    with pytest.raises(search.SimulationError, match="ngspice"):
        search.find_offset(header, COMPARATORS, tmp_path, "zam_sa_absent")


def log(low="-1.8 -1.8 0.9", high="1.8 1.8 0.9", steps=3, result="0.0068 0.0072"):
    lines = [f"offset_end low {low}", f"offset_end high {high}"]
    lines += [f"offset_step 0.00{step} 1.8 1.8 0.9" for step in range(steps)]
    lines += [f"offset_result {result}"] if result is not None else []
    return "\n".join(lines) + "\n"


def test_search_log_is_read():
    print("reading a search log")
    assert search.parse_offset_log(log(), 0.15, 3) == pytest.approx(0.007)


def test_undecided_step_is_the_offset():
    print("reading a search that met the offset exactly")
    text = log(steps=2, result="0.001 0.001").replace("offset_step 0.001 1.8 1.8 0.9", "offset_step 0.001 0.1 0.0 0.9")
    text = text.replace("offset_result", "offset_undecided 0.001\noffset_result")
    assert search.parse_offset_log(text, 0.15, 3) == pytest.approx(0.001)


@pytest.mark.parametrize("text, message", [
    (log(low="1.8 1.8 0.9"), "low end"),
    (log(high="-1.8 -1.8 0.9"), "high end"),
    (log(high="1.8 -1.8 0.9"), "high end"),
    (log(low="-1.8 x 0.9"), "garbled"),
    (log(result=None), "no final bracket"),
    (log(result="0.2 0.3"), "garbled final bracket"),
    (log(result="0.007"), "garbled"),
    (log(steps=2), "ran 2 steps"),
    (log().replace("offset_step 0.001 1.8 1.8 0.9", "offset_step 0.001 1.8 -1.8 0.9"), "output inverters did not follow"),
    (log().replace("offset_step 0.001 1.8 1.8 0.9", "offset_step 0.001 1.8 0.2 0.9"), "output inverters did not follow"),
    (log().replace("offset_end low", "offset_end side"), "garbled"),
    (log().replace("offset_end high 1.8 1.8 0.9\n", ""), "no decision at the high end"),
    (log() + "offset_undecided 0.007\n", "not the search's last"),
    (log() + "offset_undecided 0.002\noffset_undecided 0.002\n", "more than one undecided"),
    ("", "no decision"),
])
def test_garbled_search_log_fails(text, message):
    print(f"reading a bad log: {message}")
    with pytest.raises(search.SimulationError, match=re.escape(message)):
        search.parse_offset_log(text, 0.15, 3)


def test_unfilled_template_fails(tmp_path):
    print("filling a template with a field left over")
    (tmp_path / "deck.sp").write_text("* deck\n.include @HEADER@\nX1 a b @SA@\n")
    with pytest.raises(search.SimulationError, match="SA"):
        search.fill_template(tmp_path / "deck.sp", {"HEADER": "h.spice"})


def test_failed_simulation_fails(tmp_path):
    print("running a broken deck")
    with pytest.raises(search.SimulationError, match="ngspice"):
        search.run_ngspice("* broken\nR1 a 0 1k\nX1 a b no_such_cell\n.control\nop\n.endc\n.end\n", tmp_path, "broken")


# Delay on known waveforms

def ramps(sae_at, outn_at, outp_at, vdd=1.8):
    """SAE rising and the outputs falling with 20 ps edges centred at the given times (ps); None stays high."""
    time = np.arange(0.0, 1000.0, 5.0) * 1e-12

    def edge(centre, rising):
        if centre is None:
            return np.full_like(time, vdd)
        level = np.clip((time - (centre * 1e-12 - 10e-12)) / 20e-12, 0.0, 1.0) * vdd
        return level if rising else vdd - level

    return time, edge(sae_at, True), edge(outn_at, False), edge(outp_at, False)


def test_delay_of_known_waveform():
    print("delay of known ramps")
    time, sae, outn, outp = ramps(200.0, None, 283.0)
    assert search.sense_delay(time, sae, outn, outp, 1.8, 0) == pytest.approx(83e-12, abs=0.5e-12)
    time, sae, outn, outp = ramps(200.0, 351.0, 700.0)
    assert search.sense_delay(time, sae, outn, outp, 1.8, 1) == pytest.approx(151e-12, abs=0.5e-12)


def test_delay_of_wrong_read_fails():
    print("delay of a wrong read")
    time, sae, outn, outp = ramps(200.0, 300.0, None)
    with pytest.raises(search.SimulationError, match="never falls"):
        search.sense_delay(time, sae, outn, outp, 1.8, 0)
    time, sae, outn, outp = ramps(200.0, 300.0, 400.0)
    with pytest.raises(search.SimulationError, match="wrong value"):
        search.sense_delay(time, sae, outn, outp, 1.8, 0)
    time, sae, outn, outp = ramps(None, 300.0, 400.0)
    with pytest.raises(search.SimulationError, match="sense enable never rises"):
        search.sense_delay(time, 0.0 * sae, outn, outp, 1.8, 1)


def test_crossing_after_a_time():
    print("crossings")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert search.crossing_time(time, values, 0.25, falling=False) == pytest.approx(0.25)
    assert search.crossing_time(time, values, 0.25, falling=False, after=1.0) == pytest.approx(2.25)
    assert search.crossing_time(time, values, 0.25, falling=True) == pytest.approx(1.75)
    assert search.crossing_time(time, values, 0.25, falling=True, after=3.9) is None


def test_waveform_files(tmp_path):
    print("reading waveform files")
    (tmp_path / "good.txt").write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 1 0\n")
    waves = search.read_wrdata(tmp_path / "good.txt")
    assert list(waves) == ["time", "v(a)", "v(b)"] and waves["v(a)"][1] == 1.0
    (tmp_path / "garbled.txt").write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 x 0\n")
    with pytest.raises(search.SimulationError, match="garbled"):
        search.read_wrdata(tmp_path / "garbled.txt")
    (tmp_path / "short.txt").write_text(" time v(a) v(b)\n 0 0\n 1e-9 1\n")
    with pytest.raises(search.SimulationError, match="garbled"):
        search.read_wrdata(tmp_path / "short.txt")
    with pytest.raises(search.SimulationError, match="is missing"):
        search.read_wrdata(tmp_path / "absent.txt")
