# ============================================================================
# test_inl.py   peak linearity measurement
# ============================================================================

import pytest

from roastrip import inl

CHARGES = (10, 50, 100, 200, 400, 700, 1000, 1500)


def table(peaks):
    return "\n".join(f"{charge} {peak}" for charge, peak in zip(CHARGES, peaks))


def test_a_straight_line_has_no_inl():
    rows = inl.read_table(table([0.02 + 0.00066 * charge for charge in CHARGES]))
    assert inl.inl_percent(rows) < 1e-9
    offset, slope = inl.fit(rows)
    assert slope == pytest.approx(0.00066)
    assert offset == pytest.approx(0.02)


def test_one_bent_point_gives_its_known_inl():
    peaks = [0.00066 * charge for charge in CHARGES]
    peaks[4] += 0.005
    rows = inl.read_table(table(peaks))
    offset, slope = inl.fit(rows)
    expected = max(abs(peak - offset - slope * charge) for charge, peak in rows) / max(peaks) * 100
    assert inl.inl_percent(rows) == pytest.approx(expected)
    assert 0.3 < inl.inl_percent(rows) < 0.6


def test_inl_scales_with_the_bend_not_the_gain():
    straight = [0.00066 * charge for charge in CHARGES]
    bent = [peak * (1 - 0.02 * (charge / 1500) ** 2) for peak, charge in zip(straight, CHARGES)]
    doubled = [2 * peak for peak in bent]
    assert inl.inl_percent(inl.read_table(table(bent))) == pytest.approx(inl.inl_percent(inl.read_table(table(doubled))))
    more_bent = [peak * (1 - 0.04 * (charge / 1500) ** 2) for peak, charge in zip(straight, CHARGES)]
    assert inl.inl_percent(inl.read_table(table(more_bent))) > 1.8 * inl.inl_percent(inl.read_table(table(bent)))


def test_rows_in_any_order_give_the_same_inl():
    peaks = [0.00066 * charge * (1 + 0.001 * index) for index, charge in enumerate(CHARGES)]
    forward = inl.read_table(table(peaks))
    backward = inl.read_table("\n".join(f"{charge} {peak}" for charge, peak in reversed(list(zip(CHARGES, peaks)))))
    assert inl.inl_percent(forward) == pytest.approx(inl.inl_percent(backward))


def test_garbled_line_fails():
    with pytest.raises(inl.PeakTableError, match="line 2"):
        inl.read_table("10 0.0066\n50 peak\n100 0.066")


def test_too_few_points_fail():
    with pytest.raises(inl.PeakTableError, match="at least 3"):
        inl.read_table("10 0.0066\n50 0.033")


def test_repeated_charge_fails():
    with pytest.raises(inl.PeakTableError, match="twice"):
        inl.read_table("10 0.0066\n10 0.0067\n100 0.066")


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert inl.main() == 1
    assert "peaks.txt" in capsys.readouterr().err
