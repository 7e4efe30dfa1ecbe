"""Flag workload."""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

KINDS = ("read0", "read1", "idle")
DEFAULT = Path(__file__).resolve().parents[1] / "aging" / "flag.workload"


class WorkloadError(ValueError):
    """A workload file that can't be used."""


@dataclass(frozen=True)
class Workload:
    period_ns: float
    shares: dict

    def dominant_read(self):
        """The data value read most often: the one whose read precedes a typical cycle."""
        return 1 if self.shares["read1"] > self.shares["read0"] else 0


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WorkloadError(f"{where} must be a number, not {value!r}")
    return float(value)


def read_workload(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise WorkloadError(f"workload file {path} is missing")
    try:
        table = tomllib.loads(path.read_text(errors="replace"))
    except tomllib.TOMLDecodeError as error:
        raise WorkloadError(f"workload file {path} is garbled: {error}") from None
    if unknown := sorted(set(table) - {"period_ns", "shares"}):
        raise WorkloadError(f"{path}: unknown key {', '.join(unknown)}")
    if "period_ns" not in table:
        raise WorkloadError(f"{path}: period_ns is missing")
    period = _number(table["period_ns"], f"{path}: period_ns")
    if period <= 0:
        raise WorkloadError(f"{path}: period_ns must be positive, not {period:g}")
    shares = table.get("shares")
    if not isinstance(shares, dict):
        raise WorkloadError(f"{path}: the [shares] table is missing")
    if unknown := sorted(set(shares) - set(KINDS)):
        raise WorkloadError(f"{path}: unknown cycle kind {', '.join(unknown)}; the kinds are {', '.join(KINDS)}")
    if missing := [kind for kind in KINDS if kind not in shares]:
        raise WorkloadError(f"{path}: share of {', '.join(missing)} is missing")
    values = {kind: _number(shares[kind], f"{path}: shares.{kind}") for kind in KINDS}
    if bad := [kind for kind, value in values.items() if not 0.0 <= value <= 1.0]:
        raise WorkloadError(f"{path}: share of {', '.join(bad)} is outside 0 to 1")
    total = sum(values.values())
    if abs(total - 1.0) > 1e-6:
        raise WorkloadError(f"{path}: shares sum to {total:.6g}, not 1")
    return Workload(period, values)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        workload = read_workload(argv[0] if argv else DEFAULT)
    except WorkloadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"period {workload.period_ns:g} ns, " + ", ".join(f"{kind} {share:g}" for kind, share in workload.shares.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
