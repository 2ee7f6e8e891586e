# ============================================================================
# test_fingers.py   merging of parallel MOS fingers
# ============================================================================

from pathlib import Path

import pytest

from roastrip import fingers

CASE = (Path(__file__).parent / "cases" / "fingers_small.spice").read_text()


def devices(text):
    """{name: (nodes, {parameter: value})} of the MOS lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and fingers.MOS.fullmatch(words[5] if len(words) > 5 else ""):
            values = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], values)
    return found


def value(values, key):
    return fingers.number(values[key])


def test_fingers_of_one_device_become_one_instance():
    text, read, written = fingers.merged(CASE)
    assert (read, written) == (7, 4)
    nodes, values = devices(text)["X0"]
    assert nodes == ["FOLD", "IN", "TAIL", "TAIL"]
    assert values["m"] == "4" and value(values, "w") == pytest.approx(20e-6) and value(values, "l") == pytest.approx(0.5e-6)


def test_junctions_follow_their_nets():
    nodes, values = devices(fingers.merged(CASE)[0])["X0"]
    assert value(values, "ad") == pytest.approx(3.8e-12)
    assert value(values, "as") == pytest.approx(5.3e-12)
    assert value(values, "pd") == pytest.approx(20.38e-6)
    assert value(values, "ps") == pytest.approx(30.53e-6)


def test_the_first_finger_sets_the_orientation():
    lines = CASE.splitlines()
    reordered = "\n".join([lines[0], lines[1], lines[5], lines[3], lines[4], lines[2], *lines[6:]])
    nodes, values = devices(fingers.merged(reordered)[0])["X3"]
    assert nodes == ["TAIL", "IN", "FOLD", "TAIL"]
    assert value(values, "ad") == pytest.approx(5.3e-12)
    assert value(values, "as") == pytest.approx(3.8e-12)


def test_dummy_and_near_misses_stay_apart():
    found = devices(fingers.merged(CASE)[0])
    assert sorted(found) == ["X0", "X4", "X5", "X6"]
    nodes, values = found["X4"]
    assert values["m"] == "1"
    assert value(values, "ad") == value(values, "as") == pytest.approx((6.8e-12 + 1.2e-9) / 2)
    assert value(found["X5"][1], "l") == pytest.approx(1e-6)
    assert found["X6"][0][1] == "VDD"


def test_other_lines_are_kept():
    text = fingers.merged(CASE)[0]
    for line in ("X7 TAIL VSS VSS rppd l=120u w=1u b=0", "Cw0 IN TAIL 2.08e-13", "Rfloat0 a 0 1e15", ".subckt pair IN TAIL FOLD VDD VSS", ".ends pair"):
        assert line in text.splitlines()


def test_merging_again_changes_nothing():
    once = fingers.merged(CASE)[0]
    twice, read, written = fingers.merged(once)
    assert (read, written) == (4, 4)
    assert devices(twice) == devices(once)


def test_continuation_lines_are_joined():
    text = CASE.replace("X2 FOLD IN TAIL TAIL sg13_hv_pmos ad=3.8p", "X2 FOLD IN TAIL TAIL sg13_hv_pmos\n+ ad=3.8p")
    assert devices(fingers.merged(text)[0])["X0"][1]["m"] == "4"


@pytest.mark.parametrize("broken, says", [
    (CASE.replace("w=20u l=1u", "w=20u"), "no w or no l"),
    (CASE.replace("w=20u l=1u", "w=20u l=one"), "cannot read"),
    (CASE.replace("w=20u l=1u", "w=20u l=1u ng=0"), "ng=0"),
    (CASE.replace("pre_layout=0\nX6", "pre_layout\nX6"), "no parameter"),
    (CASE.replace(".ends pair", ""), "no .ends"),
    (CASE.replace(".subckt pair IN TAIL FOLD VDD VSS", ""), "outside"),
    ("* nothing\n", "no .subckt"),
])
def test_garbled_netlists_fail(broken, says):
    with pytest.raises(fingers.FingersError, match=says):
        fingers.merged(broken)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "merged.spice")]) == 1
    assert "fingers:" in capsys.readouterr().err
    assert not (tmp_path / "merged.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "pair.spice"
    source.write_text(CASE)
    assert fingers.main([str(source), str(tmp_path / "out" / "pair.spice")]) == 0
    text = (tmp_path / "out" / "pair.spice").read_text()
    assert text.startswith("* pair.spice:") and "m=4" in text
