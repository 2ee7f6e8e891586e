# ============================================================================
# test_enc.py   ENC shares of the noise sources
# ============================================================================

import math
from pathlib import Path

import pytest

from roastrip import enc

TABLE = (Path(__file__).parent / "cases" / "noise_totals_small.txt").read_text()


def test_devices_are_summed_from_their_generators():
    devices = enc.device_noise(enc.read_totals(TABLE))
    # the resistor's own total (9.9e-5) is an input-referred figure and is ignored
    assert devices["n.xchannel.xshaper.xro.nr1"] == pytest.approx(3.0e-5)
    assert devices["n.xchannel.xfrontend.xcsa.xm1.nsg13_hv_pmos"] == pytest.approx(4.0e-5)


def test_groups_add_in_quadrature_to_the_total():
    shares = enc.grouped(enc.device_noise(enc.read_totals(TABLE)))
    assert shares["shaper_later"] == pytest.approx(3.0e-5)
    assert shares["input_pair"] == pytest.approx(4.0e-5)
    assert math.sqrt(sum(value ** 2 for value in shares.values())) == pytest.approx(5.0e-5)


def test_a_larger_source_lands_in_its_own_group_in_either_order():
    swapped = TABLE.replace("nr1_body thermal noise = 3.0e-05", "nr1_body thermal noise = 6.0e-05")
    shares = enc.grouped(enc.device_noise(enc.read_totals(swapped)))
    assert shares["shaper_later"] > shares["input_pair"]
    shares = enc.grouped(enc.device_noise(enc.read_totals(TABLE)))
    assert shares["shaper_later"] < shares["input_pair"]


def test_a_table_without_totals_fails():
    with pytest.raises(enc.NoiseTableError):
        enc.read_totals("inoise_total = 1e-5\n")


def test_a_garbled_value_fails():
    with pytest.raises(enc.NoiseTableError, match="unreadable"):
        enc.read_totals("onoise_total_r.x = abc\n")


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enc.main() == 1
    assert "noise_totals.txt" in capsys.readouterr().err
