"""Read static noise margin from butterfly curves."""

import sys

import numpy as np

from zamsense.waves import WaveError, pick, read_wrdata, run_folder

STORAGE = ["v(xdut.q)", "v(xdut.qb)"]
# Gaps below this are taken as the curves touching.
TOUCHING = 1e-9


def rotated(x, y):
    """A curve in coordinates turned by 45 degrees: u along the curve, v across it, sorted by u."""
    u = (x - y) / np.sqrt(2)
    v = (x + y) / np.sqrt(2)
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        raise WaveError("a butterfly curve is not strictly decreasing, so its noise margin is undefined")
    return u, v


def lobe_squares(first, second):
    """Sides of the largest squares in the lobes, as (lobes with the first curve above, lobes with it below).

    first is y against x (forcing x), second is x against y (forcing y), each an (x, y) pair of arrays.
    An axis-aligned square with opposite corners on two decreasing curves has its diagonal along the
    rotated v axis, so its side is the gap in v divided by the square root of 2.
    """
    u_first, v_first = rotated(*first)
    u_second, v_second = rotated(*second)
    low, high = max(u_first[0], u_second[0]), min(u_first[-1], u_second[-1])
    if low >= high:
        raise WaveError("the two butterfly curves do not overlap")
    grid = np.union1d(u_first, u_second)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_first, v_first) - np.interp(grid, u_second, v_second)
    sign = np.where(gap > TOUCHING, 1, np.where(gap < -TOUCHING, -1, 0))

    # A lobe is a run of one sign closed by a crossing or a touch at both ends. The
    # runs that reach the end of the overlap without closing are tails, not lobes.
    above, below = [], []
    index, count = 0, len(sign)
    while index < count:
        if sign[index] == 0:
            index += 1
            continue
        end = index
        while end + 1 < count and sign[end + 1] == sign[index]:
            end += 1
        closed_left = index > 0
        closed_right = end + 1 < count
        if closed_left and closed_right:
            side = float(np.max(np.abs(gap[index:end + 1]))) / np.sqrt(2)
            (above if sign[index] > 0 else below).append(side)
        index = end + 1
    return above, below


def noise_margin(first, second):
    """The smaller lobe's square side, 0 where the cell holds only one state."""
    above, below = lobe_squares(first, second)
    if not above or not below:
        return 0.0
    return min(max(above), max(below))


def main():
    try:
        folder = run_folder()
        curves = []
        for file in ("butterfly_q.txt", "butterfly_qb.txt"):
            path = folder / file
            q, qb = pick(read_wrdata(path), STORAGE, path)
            print(f"read {len(q.value)} points of the butterfly from {path}")
            curves.append((q.value, qb.value))
        margin = noise_margin(*curves)
    except WaveError as error:
        sys.exit(f"error: {error}")
    above, below = lobe_squares(*curves)
    print(f"lobe squares: {', '.join(f'{side * 1e3:.1f}' for side in above + below) or 'none'} mV")
    print(f"read_snm_mv = {margin * 1e3:.3f}")


if __name__ == "__main__":
    main()
