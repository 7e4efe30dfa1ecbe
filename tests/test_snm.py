"""Tests of the read static noise margin."""

import contextlib
import io
import os
import sys
from unittest import mock

import numpy as np
import pytest

from zamsense import snm
from zamsense.waves import WaveError

VDD = 1.8
SWEEP = np.linspace(0, VDD, 361)


def inverter(low, high):
    """Ideal piecewise-linear inverter: vdd up to low, 0 from high on, a straight line between."""
    return lambda x: np.interp(x, [0, low, high, VDD], [VDD, VDD, 0, 0])


def butterfly(right, left):
    """Curves of a cell whose right inverter drives qb from q and left inverter drives q from qb."""
    return (SWEEP, right(SWEEP)), (left(SWEEP), SWEEP)


def test_symmetric_cell():
    # Knees at 0.6 V and 1.2 V: the largest square spans from one knee to the other, 0.6 V.
    first, second = butterfly(inverter(0.6, 1.2), inverter(0.6, 1.2))
    above, below = snm.lobe_squares(first, second)
    assert above == pytest.approx([0.6]) and below == pytest.approx([0.6])
    assert snm.noise_margin(first, second) == pytest.approx(0.6)


@pytest.mark.parametrize("right, left", [((0.5, 0.9), (0.8, 1.2)), ((0.8, 1.2), (0.5, 0.9))])
def test_smaller_lobe_in_either_order(right, left):
    # Both gains are 4.5. The lobe on the side of the 0.5-0.9 V inverter's input has its
    # square from the other inverter's knee (0, 1.2) to this one's slope,
    # s + 1.2 = 4.5 (0.9 - s), so s = 2.85 / 5.5 = 0.518182 V. The other lobe's square
    # runs from the knee (0.9, 0) to the other slope, 0.9 + s = 4.5 (1.2 - s), so
    # s = 4.5 / 5.5 = 0.818182 V.
    first, second = butterfly(inverter(*right), inverter(*left))
    above, below = snm.lobe_squares(first, second)
    assert sorted(above + below) == pytest.approx([0.518182, 0.818182], abs=1e-6)
    assert snm.noise_margin(first, second) == pytest.approx(0.518182, abs=1e-6)


def test_flat_limited_lobe():
    # A steep right inverter at 1.5 V, so both squares reach a rail. The upper-left one
    # runs from the left slope, x = 3 (1.2 - y), to the right knee (1.45, 1.8):
    # 3 (1.2 - y) + 1.8 - y = 1.45 gives y = 0.9875 and s = 0.8125 V. The lower-right
    # one runs from the steep slope, x = 1.55 - y / 18, to the rail x = 1.8 at the left
    # knee y = 0.6: s = (0.25 + 0.6 / 18) / (1 + 1 / 18) = 0.268421 V.
    first, second = butterfly(inverter(1.45, 1.55), inverter(0.6, 1.2))
    above, below = snm.lobe_squares(first, second)
    assert sorted(above + below) == pytest.approx([0.268421, 0.8125], abs=1e-6)
    assert snm.noise_margin(first, second) == pytest.approx(0.268421, abs=1e-6)


def test_sweep_direction_does_not_matter():
    first, second = butterfly(inverter(0.5, 0.9), inverter(0.8, 1.2))
    flipped = tuple(part[::-1] for part in first), tuple(part[::-1] for part in second)
    assert snm.noise_margin(*flipped) == pytest.approx(snm.noise_margin(first, second))


def test_single_state_cell_has_no_margin():
    # Gains under 1 cross once: no lobe closes.
    weak = lambda x: np.clip(1.35 - 0.5 * x, 0, VDD)
    first, second = butterfly(weak, weak)
    assert snm.lobe_squares(first, second) == ([], [])
    assert snm.noise_margin(first, second) == 0.0


def test_one_lobe_missing():
    # The right inverter never pulls qb below 1.0 V, so q = 1 cannot hold.
    weak_pull_down = lambda x: np.interp(x, [0, 0.6, 1.2, VDD], [VDD, VDD, 1.0, 1.0])
    first, second = butterfly(weak_pull_down, inverter(0.6, 1.2))
    above, below = snm.lobe_squares(first, second)
    assert not below
    assert snm.noise_margin(first, second) == 0.0


def test_rising_curve_fails():
    first = (SWEEP, SWEEP)
    second = (SWEEP, SWEEP * 0 + 0.9)
    with pytest.raises(WaveError, match="not strictly decreasing"):
        snm.noise_margin(first, second)


def write_curve(path, q, qb):
    lines = [" v-sweep           v(xdut.q)         v-sweep           v(xdut.qb)"]
    lines += [f" {sweep: .10e} {x: .10e} {sweep: .10e} {y: .10e}" for sweep, x, y in zip(SWEEP, q, qb)]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder):
    stdout, stderr, code = io.StringIO(), io.StringIO(), 0
    with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(folder)}), mock.patch.object(sys, "argv", ["snm"]):
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            try:
                snm.main()
            except SystemExit as done:
                code, message = 1, str(done.code)
                stderr.write(message)
    return code, stdout.getvalue(), stderr.getvalue()


def test_post_prints_millivolts(tmp_path):
    (q, qb), (q2, qb2) = butterfly(inverter(0.5, 0.9), inverter(0.8, 1.2))
    write_curve(tmp_path / "butterfly_q.txt", q, qb)
    write_curve(tmp_path / "butterfly_qb.txt", q2, qb2)
    code, out, _ = run_post(tmp_path)
    lines = [line for line in out.split("\n") if line.startswith("read_snm_mv = ")]
    assert code == 0 and len(lines) == 1
    assert float(lines[0].split("=")[1]) == pytest.approx(518.182, abs=1e-3)


def test_post_needs_both_curves(tmp_path):
    (q, qb), _ = butterfly(inverter(0.5, 0.9), inverter(0.8, 1.2))
    write_curve(tmp_path / "butterfly_q.txt", q, qb)
    code, out, err = run_post(tmp_path)
    assert code != 0 and "butterfly_qb.txt: no such file" in err and "read_snm_mv" not in out


def test_post_rejects_garbled_curve(tmp_path):
    (q, qb), (q2, qb2) = butterfly(inverter(0.5, 0.9), inverter(0.8, 1.2))
    write_curve(tmp_path / "butterfly_q.txt", q, qb)
    write_curve(tmp_path / "butterfly_qb.txt", q2, qb2)
    text = (tmp_path / "butterfly_qb.txt").read_text().split("\n")
    text[40] = text[40][:30]
    (tmp_path / "butterfly_qb.txt").write_text("\n".join(text))
    code, out, err = run_post(tmp_path)
    assert code != 0 and "butterfly_qb.txt:41" in err and "read_snm_mv" not in out


def test_post_needs_storage_nodes(tmp_path):
    (q, qb), (q2, qb2) = butterfly(inverter(0.5, 0.9), inverter(0.8, 1.2))
    write_curve(tmp_path / "butterfly_q.txt", q, qb)
    write_curve(tmp_path / "butterfly_qb.txt", q2, qb2)
    path = tmp_path / "butterfly_q.txt"
    path.write_text(path.read_text().replace("v(xdut.qb)", "v(xdut.qx)", 1))
    code, out, err = run_post(tmp_path)
    assert code != 0 and "no vector v(xdut.qb)" in err
