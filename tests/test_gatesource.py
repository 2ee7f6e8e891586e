# ============================================================================
# test_gatesource.py   gate-source voltage per device class
# ============================================================================

from pathlib import Path

import numpy
import pytest

from roastrip import gatesource
from roastrip.rawfile import Plot

LISTING = (Path(__file__).parent / "cases" / "listing_small.txt").read_text()


def plot(**vectors):
    return Plot("Transient Analysis", {name.lower(): numpy.asarray(values, dtype=float) for name, values in vectors.items()})


def waveforms(fb_high=2.4, gate_low=0.1, vg=1.9, comparator_gate=0.0):
    return plot(time=[0, 1, 2],
                **{"v(xch.sense)": [0.8, 0.8, 0.8], "v(xch.x)": [0.6, gate_low, 0.6], "v(xch.fb)": [1.9, fb_high, 1.9],
                   "v(xch.ibf)": [2.4, 2.4, 2.4], "v(xch.vg)": [vg, vg, vg], "v(tout)": [0, 3.6, 0],
                   "v(xch.xcomparator.o2)": [3.6, comparator_gate, 3.6], "v(vdd)": [3.6, 3.6, 3.6]})


def test_devices_are_read_with_their_nodes():
    found = gatesource.devices(LISTING)
    assert [kind for _, kind, *_ in found] == ["pmos", "nmos", "pmos"]
    assert found[0][2:] == ("xch.sense", "xch.x", "xch.fb")


def test_each_class_reports_its_largest_device():
    worst = gatesource.largest(LISTING, waveforms())
    assert worst["analog"] == pytest.approx((2.3, "n.xch.xfrontend.xf1.xm1.nsg13_hv_pmos"))
    assert worst["logic"][0] == pytest.approx(3.6)


def test_the_larger_device_wins_in_either_order():
    # the follower first larger, then the bias device larger
    assert gatesource.largest(LISTING, waveforms(fb_high=2.4, vg=1.0))["analog"][1].startswith("n.xch.xfrontend")
    assert gatesource.largest(LISTING, waveforms(fb_high=2.0, vg=3.0))["analog"] == pytest.approx((3.0, "n.xch.xbias.xm7.nsg13_hv_nmos"))


def test_a_listing_without_devices_fails():
    with pytest.raises(gatesource.ListingError):
        gatesource.devices("     1 : title\n   2 : r1 a b 1k\n")


def test_a_node_missing_from_the_run_fails():
    incomplete = plot(time=[0, 1], **{"v(xch.sense)": [0.8, 0.8]})
    with pytest.raises(ValueError):
        gatesource.largest(LISTING, incomplete)
