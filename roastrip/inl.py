# ============================================================================
# inl.py   peak linearity of the energy output
# ============================================================================

import math
import os
import sys
from pathlib import Path


class PeakTableError(ValueError):
    pass


def read_table(text):
    """(charge in fC, EOUT peak above baseline in V) pairs, one per line."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            charge, peak = (float(word) for word in words)
        except ValueError:
            raise PeakTableError(f"line {number} is not 'charge peak': {line.strip()!r}") from None
        if not (math.isfinite(charge) and math.isfinite(peak)):
            raise PeakTableError(f"line {number} holds a value that is not finite")
        rows.append((charge, peak))
    if len(rows) < 3:
        raise PeakTableError(f"{len(rows)} points; a line fit needs at least 3")
    if len({charge for charge, _ in rows}) != len(rows):
        raise PeakTableError("a charge appears twice")
    return rows


def fit(rows):
    """Least-squares line peak = offset + slope * charge."""
    count = len(rows)
    mean_charge = sum(charge for charge, _ in rows) / count
    mean_peak = sum(peak for _, peak in rows) / count
    spread = sum((charge - mean_charge) ** 2 for charge, _ in rows)
    slope = sum((charge - mean_charge) * (peak - mean_peak) for charge, peak in rows) / spread
    return mean_peak - slope * mean_charge, slope


def inl_percent(rows):
    """Largest deviation from the least-squares line, in % of the largest peak."""
    offset, slope = fit(rows)
    full_scale = max(abs(peak) for _, peak in rows)
    if full_scale <= 0:
        raise PeakTableError("every peak is zero")
    worst = max(abs(peak - (offset + slope * charge)) for charge, peak in rows)
    return 100 * worst / full_scale


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "peaks.txt"
    try:
        rows = read_table(path.read_text())
        offset, slope = fit(rows)
        inl = inl_percent(rows)
    except (OSError, PeakTableError) as problem:
        print(f"inl: {path}: {problem}", file=sys.stderr)
        return 1
    print(f"inl_pct = {inl:.4f}")
    print(f"eout_mv_per_fc = {1000 * slope:.5f}")
    print(f"full_scale_v = {max(peak for _, peak in rows):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
