"""Idle control through a power-up."""

import numpy as np

from zamsense.waves import Wave, WaveError, pick, read_wrdata

WORDLINES = [f"v(xdut.wl{row})" for row in range(16)] + ["v(xdut.xcore.rwl)"]
CONTROL = ["v(clk)", "v(ce)", "v(xdut.sae)", "v(xdut.wden)", "v(xdut.hold)", "v(vdd)"]
ENABLES = ["v(xdut.sae)", "v(xdut.wden)"]
IDLE_LIMIT = 0.3
HOLD_FROM = 0.25


class NoRelease(Exception):
    """HOLD gave no release to time before the first access."""


def read_power_up(folder):
    """The wordlines, clock, access enable, SAE, WDEN, HOLD and VDD that the deck wrote."""
    wordlines = pick(read_wrdata(folder / "wordlines.txt"), WORDLINES, folder / "wordlines.txt")
    control = dict(zip(CONTROL, pick(read_wrdata(folder / "control.txt"), CONTROL, folder / "control.txt")))
    return wordlines, control


def first_access(clock, enable, vdd):
    """Time of the first rising CLK edge through vdd/2 with CE high."""
    for edge in clock.crossings(vdd / 2, "rise"):
        if enable.at(edge) > vdd / 2:
            return edge
    raise WaveError("no rising CLK edge finds CE high, so the bench makes no access")


def idle_peak(lines, until, after=None):
    """The line that rises highest from the start (or a given time) to a time, and its peak."""
    if not lines:
        raise WaveError("no lines to check for the idle control")
    peaks = {wave.name: wave.maximum(after=after, before=until) for wave in lines}
    name = max(peaks, key=peaks.get)
    return name, peaks[name]


def hold_release(hold, supply, vdd, until):
    """The last time before a time at which HOLD falls through half of the instantaneous VDD."""
    # VDD is still ramping while HOLD acts, so HOLD is judged against the rail it rides on. Below a
    # quarter of the supply both are leakage levels, and their crossings there mean nothing.
    time = np.union1d(hold.time, supply.time)
    time = time[(time >= max(hold.start, supply.start)) & (time <= min(hold.stop, supply.stop, until))]
    rail = np.interp(time, supply.time, supply.value)
    time, rail = time[rail >= HOLD_FROM * vdd], rail[rail >= HOLD_FROM * vdd]
    if len(time) < 2:
        raise WaveError(f"VDD stays under {HOLD_FROM * vdd:.3g} V before the first access")
    margin = np.interp(time, hold.time, hold.value) - rail / 2
    if margin[-1] > 0:
        raise NoRelease(f"HOLD is still above half of VDD at the first access at {until * 1e9:g} ns")
    falls = Wave("hold", time, margin).crossings(0.0, "fall")
    if not falls:
        raise NoRelease("HOLD never rises above half of VDD once VDD passes a quarter of its level, so it gave the control no reset")
    return falls[-1]


def check_idle(wordlines, control, vdd):
    """Highest guarded line before the first access, and HOLD's lead on that access in seconds (None without a release)."""
    until = first_access(control["v(clk)"], control["v(ce)"], vdd)
    name, peak = idle_peak(wordlines + [control[name] for name in ENABLES], until)
    print(f"first access at {until * 1e9:g} ns; highest of the wordlines, the replica wordline, SAE and WDEN "
          f"before it: {name} at {peak:.4f} V")
    try:
        release = hold_release(control["v(xdut.hold)"], control["v(vdd)"], vdd, until)
    except NoRelease as missing:
        print(f"{missing}.")
        return name, peak, None
    print(f"HOLD released at {release * 1e9:.2f} ns with VDD at {control['v(vdd)'].at(release):.3f} V, "
          f"{(until - release) * 1e9:.2f} ns before the first access")
    return name, peak, until - release
