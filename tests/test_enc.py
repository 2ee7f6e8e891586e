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


# ----------------------------------------------------------------------------
# Extracted CSA
# ----------------------------------------------------------------------------

EXTRACTED = (Path(__file__).parent / "cases" / "extracted_csa_small.spice").read_text()


def test_extracted_devices_are_placed_by_their_nets():
    roles = enc.extracted_roles(EXTRACTED)
    assert sorted(roles["input_pair"]) == ["x1", "x2"]
    assert roles["feedback_resistor"] == ["x4"]


def test_extracted_pair_and_resistor_reach_their_groups_and_not_the_rest_of_the_csa():
    groups = enc.groups_for(enc.extracted_roles(EXTRACTED))
    devices = {"n.xchannel.xfrontend.xcsa.x2.nsg13_hv_pmos": 4.0e-5,
               "n.xchannel.xfrontend.xcsa.x4.nsg13_hv_pmos": 3.0e-5,
               "n.xchannel.xfrontend.xcsa.x12.nsg13_hv_pmos": 1.0e-5}
    shares = enc.grouped(devices, groups)
    assert shares["input_pair"] == pytest.approx(4.0e-5)
    assert shares["feedback_resistor"] == pytest.approx(3.0e-5)
    assert shares["csa_other"] == pytest.approx(1.0e-5)
    assert list(shares) == [name for name, _ in enc.GROUPS]


def test_a_swapped_source_and_drain_still_finds_the_pair():
    swapped = EXTRACTED.replace("X2 fold1 IN tail tail", "X2 tail IN fold1 tail")
    assert sorted(enc.extracted_roles(swapped)["input_pair"]) == ["x1", "x2"]


def test_a_schematic_csa_keeps_its_names():
    assert enc.extracted_roles(".subckt csa IN VREF\nXM1 fold1 IN tail tail sg13_hv_pmos w=1u l=1u\n.ends csa\n") is None


def test_an_extracted_csa_without_its_resistor_fails():
    with pytest.raises(enc.NoiseTableError, match="feedback_resistor"):
        enc.extracted_roles(EXTRACTED.replace("X4 IN VRF OUT OUT", "X4 IN VSS OUT OUT"))


def test_a_netlist_without_the_csa_fails():
    with pytest.raises(enc.NoiseTableError, match="no subcircuit"):
        enc.extracted_roles(".subckt shaper OUT\n.ends shaper\n")


# ----------------------------------------------------------------------------
# VREFB share
# ----------------------------------------------------------------------------

VREFB_TABLE = TABLE + """\
onoise_total_n.xchannel.xbias.xmpr3.nsg13_hv_pmos = 9.9e-05
onoise_total_n.xchannel.xbias.xmpr3.nsg13_hv_pmos_idid = 3.0e-05
onoise_total_n.xchannel.xbias.xmpr3.nsg13_hv_pmos_flicker = 0.0e+00
onoise_total_r.xchannel.xbias.xcb1.r1 = 4.0e-05
onoise_total_r.xchannel.xbias.xcb1.r1_thermal = 4.0e-05
onoise_total_n.xchannel.xbias.xmpr1.nsg13_hv_pmos = 1.2e-05
onoise_total_n.xchannel.xbias.xmpr1.nsg13_hv_pmos_idid = 1.2e-05
"""


def test_vrefb_devices_stay_in_the_references_and_get_their_own_share():
    devices = enc.device_noise(enc.read_totals(VREFB_TABLE))
    shares = enc.grouped(devices)
    assert shares["references"] == pytest.approx(math.hypot(5.0e-05, 1.2e-05))
    assert enc.part_shares(devices) == {"vrefb": pytest.approx(5.0e-05)}


def test_every_named_vrefb_device_falls_in_the_references():
    for device in ("xmpr3", "xmnr2", "xmpr0b", "xmby3", "xcb1", "xcb2", "xcb3", "xcb4"):
        name = f"n.xchannel.xbias.{device}.nsg13_hv_pmos"
        assert enc.part_shares({name: 1.0e-05, "n.xchannel.xbias.xmpr1.nsg13_hv_pmos": 2.0e-05}) == {"vrefb": pytest.approx(1.0e-05)}
        assert enc.grouped({name: 1.0e-05})["references"] == pytest.approx(1.0e-05)


def test_a_table_without_the_vrefb_filter_fails():
    with pytest.raises(enc.NoiseTableError, match="vrefb"):
        enc.part_shares(enc.device_noise(enc.read_totals(TABLE)))


def test_a_part_outside_its_group_fails():
    parts = (("output", "references", r"\.xshaper\.xro\."),)
    with pytest.raises(enc.NoiseTableError, match="shaper_later"):
        enc.part_shares(enc.device_noise(enc.read_totals(TABLE)), parts=parts)


def test_the_vrefb_share_is_printed_beside_the_groups(tmp_path, monkeypatch, capsys):
    (tmp_path / "noise_totals.txt").write_text(VREFB_TABLE)
    (tmp_path / "enc_scale.txt").write_text("1e-07\n")
    (tmp_path / "cells.spice").write_text(".subckt csa IN VREF\nXM1 fold1 IN tail tail sg13_hv_pmos w=1u l=1u\n.ends csa\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert enc.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "enc_vrefb_e = 500.0" in lines
    assert "enc_references_e = 514.2" in lines
    assert lines[-1] == "enc_vrefb_e = 500.0"
