"""Tests of the idle-control check of the power-up bench."""

import pytest

from test_bits import VDD, figure, no_figure, outputs, run, write_reads, write_wrdata

READS = [(180, 15, "AAAA"), (200, 0, "5555")]
STOP = 220e-9
RAMP = 100e-9
FIRST_ACCESS = 140e-9
CLOCK_EDGE = 100e-12


def power_up_folder(folder, peaks=None, hold=((40e-9, 0.0), (50e-9, 0.9), (68e-9, 1.25), (69e-9, 0.0)),
                    first=FIRST_ACCESS, skip=None):
    """A power-up run: VDD ramps over 100 ns, the clock runs from 20 ns, CE is high from the first access on.

    peaks maps a line's name to (time, peak) of one 1 ns bump; hold lists HOLD's points after its start at 0 V.
    """
    reads = write_reads(folder / "bench.reads", READS)
    write_wrdata(folder / "q.txt", outputs(reads, lambda read, bit: 2e-9, STOP))

    # every guarded line sits at 10 mV, with the bumps asked for
    names = [f"v(xdut.wl{row})" for row in range(16)] + ["v(xdut.xcore.rwl)", "v(xdut.sae)", "v(xdut.wden)"]
    lines = {}
    for name in names:
        points = [(0.0, 0.0), (10e-9, 0.01)]
        if name in (peaks or {}):
            time, peak = peaks[name]
            points += [(time - 0.5e-9, 0.01), (time, peak), (time + 0.5e-9, 0.01)]
        lines[name] = points + [(STOP, 0.01)]

    # clock swing follows VDD during the ramp
    clock = [(0.0, 0.0)]
    for edge in range(20, 220, 20):
        edge *= 1e-9
        level = VDD * min(1.0, (edge + CLOCK_EDGE) / RAMP)
        fall = edge + 10e-9
        clock += [(edge, 0.0), (edge + CLOCK_EDGE, level), (fall, VDD * min(1.0, fall / RAMP)), (fall + CLOCK_EDGE, 0.0)]
    control = {
        "v(clk)": clock + [(STOP, 0.0)],
        "v(ce)": [(0.0, 0.0), (first - 18e-9, 0.0), (first - 18e-9 + CLOCK_EDGE, VDD), (STOP, VDD)],
        "v(xdut.sae)": lines.pop("v(xdut.sae)"),
        "v(xdut.wden)": lines.pop("v(xdut.wden)"),
        "v(xdut.hold)": [(0.0, 0.0), *hold, (STOP, 0.0)],
        "v(vdd)": [(0.0, 0.0), (RAMP, VDD), (STOP, VDD)],
    }
    if skip:
        control.pop(skip)
    write_wrdata(folder / "wordlines.txt", lines)
    write_wrdata(folder / "control.txt", control)
    return folder


def check(folder):
    return run("zamsense.bits", folder, folder / "bench.reads", "--idle")


def test_clean_power_up(tmp_path):
    # HOLD at 1.25 V falls to 0 V over 68 to 69 ns, while VDD is 1.224 to 1.242 V, so it crosses
    # half of VDD 0.5068 of the way down, at 68.507 ns. The clock crosses vdd/2 at 140.05 ns.
    done = check(power_up_folder(tmp_path))
    assert figure(done, "bits_correct") == 32
    assert figure(done, "idle_peak_mv") == pytest.approx(10.0, abs=1e-6)
    assert figure(done, "hold_lead_ns") == pytest.approx(71.543, abs=0.002)
    assert "first access at 140.05 ns" in done.stdout


@pytest.mark.parametrize("name", ["v(xdut.wl15)", "v(xdut.wl0)", "v(xdut.xcore.rwl)", "v(xdut.sae)", "v(xdut.wden)"])
def test_rising_line_withholds_bits(tmp_path, name):
    done = check(power_up_folder(tmp_path, peaks={name: (60e-9, 0.35)}))
    no_figure(done, "bits_correct")
    assert figure(done, "idle_peak_mv") == pytest.approx(350.0, abs=1e-6)
    assert f"{name} reaches 0.350 V before the first access" in done.stdout


@pytest.mark.parametrize("sae, wordline, expected", [(0.2, 0.1, 200.0), (0.1, 0.2, 200.0), (0.25, 0.125, 250.0)])
def test_highest_line_is_taken(tmp_path, sae, wordline, expected):
    peaks = {"v(xdut.sae)": (60e-9, sae), "v(xdut.wl7)": (70e-9, wordline)}
    done = check(power_up_folder(tmp_path, peaks=peaks))
    assert figure(done, "bits_correct") == 32
    assert figure(done, "idle_peak_mv") == pytest.approx(expected, abs=1e-6)


def test_lines_after_first_access_are_free(tmp_path):
    # row 15 rises for the first access itself, and CE was low at every edge before it
    done = check(power_up_folder(tmp_path, peaks={"v(xdut.wl15)": (141e-9, VDD), "v(xdut.sae)": (120.5e-9, 0.2)}))
    assert figure(done, "bits_correct") == 32
    assert figure(done, "idle_peak_mv") == pytest.approx(200.0, abs=1e-6)


def test_first_access_follows_enable(tmp_path):
    # with CE high from 160 ns, a bump at 150 ns comes before the first access
    done = check(power_up_folder(tmp_path, peaks={"v(xdut.wden)": (150e-9, 0.4)}, first=160e-9))
    no_figure(done, "bits_correct")
    assert "first access at 160.05 ns" in done.stdout


def test_hold_lead_moves_with_release(tmp_path):
    late = ((40e-9, 0.0), (50e-9, 0.9), (98e-9, 1.8), (99e-9, 0.0))
    done = check(power_up_folder(tmp_path, hold=late))
    # HOLD crosses half of VDD (about 0.89 V) at 98.508 ns
    assert figure(done, "hold_lead_ns") == pytest.approx(41.543, abs=0.002)


def test_hold_that_never_asserts_gives_no_lead(tmp_path):
    done = check(power_up_folder(tmp_path, hold=((40e-9, 0.1), (69e-9, 0.0))))
    assert figure(done, "bits_correct") == 32
    assert "hold_lead_ns" not in done.stdout
    assert "HOLD never rises above half of VDD" in done.stdout


def test_hold_still_high_at_access(tmp_path):
    done = check(power_up_folder(tmp_path, hold=((40e-9, 0.0), (50e-9, 0.9), (60e-9, 1.8), (150e-9, 1.8))))
    assert "hold_lead_ns" not in done.stdout
    assert "still above half of VDD" in done.stdout


def test_wrong_bits_still_counted(tmp_path):
    folder = power_up_folder(tmp_path)
    reads = write_reads(folder / "bench.reads", READS)
    signals = outputs(reads, lambda read, bit: 2e-9, STOP)
    signals["v(q1)"] = [(0.0, 0.0), (STOP, 0.0)]
    write_wrdata(folder / "q.txt", signals)
    assert figure(check(folder), "bits_correct") == 31


@pytest.mark.parametrize("missing, message", [("v(ce)", "no vector v(ce)"), ("v(xdut.hold)", "no vector v(xdut.hold)")])
def test_missing_vector_fails(tmp_path, missing, message):
    done = check(power_up_folder(tmp_path, skip=missing))
    assert done.returncode != 0 and message in done.stderr
    assert "bits_correct" not in done.stdout


def test_missing_file_fails(tmp_path):
    folder = power_up_folder(tmp_path)
    (folder / "control.txt").unlink()
    done = check(folder)
    assert done.returncode != 0 and "control.txt: no such file" in done.stderr
    assert "bits_correct" not in done.stdout


def test_garbled_file_fails(tmp_path):
    folder = power_up_folder(tmp_path)
    lines = (folder / "wordlines.txt").read_text().split("\n")
    lines[3] = lines[3].replace("e", "#", 1)
    (folder / "wordlines.txt").write_text("\n".join(lines))
    done = check(folder)
    assert done.returncode != 0 and "wordlines.txt:4" in done.stderr


def test_no_access_fails(tmp_path):
    done = check(power_up_folder(tmp_path, first=400e-9))
    assert done.returncode != 0 and "no rising CLK edge finds CE high" in done.stderr
    assert "bits_correct" not in done.stdout


def test_without_idle_option_nothing_changes(tmp_path):
    folder = power_up_folder(tmp_path, peaks={"v(xdut.sae)": (60e-9, 0.5)})
    done = run("zamsense.bits", folder, folder / "bench.reads")
    assert figure(done, "bits_correct") == 32 and "idle_peak_mv" not in done.stdout
