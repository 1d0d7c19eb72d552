# =============================================================================
# test_merge_fingers.py    Parallel fingers merged into one instance
# =============================================================================

from pathlib import Path

import pytest

import merge_fingers
from merge_fingers import NetlistError, value

CASES = Path(__file__).parent / "cases"


def instances(text):
    """{name: (nets, {parameter: number or text})} of every subcircuit call."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            nets = [word for word in words[1:] if "=" not in word]
            sizes = dict(word.split("=") for word in words[1:] if "=" in word)
            found[words[0]] = (nets, {key: (text if key == "pre_layout" else value(text)) for key, text in sizes.items()})
    return found


@pytest.fixture
def merged():
    return merge_fingers.merge((CASES / "fingers.spice").read_text())


def test_fingers_summed_with_swapped_finger(merged):
    nets, sizes = instances(merged)["X0"]
    assert nets == ["d", "g", "s", "VSS", "sg13_hv_nmos"]
    assert sizes["w"] == pytest.approx(4e-6)
    assert sizes["ng"] == 3
    assert sizes["l"] == pytest.approx(0.5e-6)
    # the second finger has its 0.5p source area on net d
    assert sizes["ad"] == pytest.approx(2.5e-12)
    assert sizes["as"] == pytest.approx(7e-12)
    assert sizes["pd"] == pytest.approx(11e-6)
    assert sizes["ps"] == pytest.approx(20e-6)
    assert sizes["pre_layout"] == "0"


def test_other_gate_or_length_stays_apart(merged):
    found = instances(merged)
    assert "X1" not in found and "X2" not in found and "X6" not in found
    assert found["X3"][0][:3] == ["d", "s", "s"] and found["X3"][1]["w"] == pytest.approx(1e-6)
    assert found["X4"][1]["l"] == pytest.approx(1e-6) and found["X4"][1]["w"] == pytest.approx(1e-6)


def test_shorted_dummy_keeps_its_junctions(merged):
    nets, sizes = instances(merged)["X5"]
    assert nets[:4] == ["s", "s", "s", "VSS"]
    assert sizes["w"] == pytest.approx(1e-6) and sizes["ng"] == 2
    assert sizes["ad"] + sizes["as"] == pytest.approx(1.8e-12)
    assert sizes["pd"] + sizes["ps"] == pytest.approx(9e-6)


def test_capacitors_unchanged(merged):
    found = instances(merged)
    assert [name for name in found if found[name][0][-1] == "cap_cmim"] == ["X7", "X8"]
    assert "Cw0 d g 1.5e-15" in merged.splitlines()
    assert merged.count(".subckt pair") == 1 and merged.count(".ends pair") == 1


def test_script_writes_merged_file(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert merge_fingers.main(["merge_fingers.py", str(CASES / "fingers.spice"), str(target)]) == 0
    assert len([name for name, (nets, _) in instances(target.read_text()).items() if nets[-1] == "sg13_hv_nmos"]) == 4
    assert "4 MOS instances" in capsys.readouterr().out


def test_garbled_and_missing_input_fail(tmp_path):
    with pytest.raises(NetlistError):
        merge_fingers.merge((CASES / "fingers_garbled.spice").read_text())
    target = tmp_path / "merged.spice"
    assert merge_fingers.main(["merge_fingers.py", str(CASES / "fingers_garbled.spice"), str(target)]) == 1
    assert not target.exists()
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(target)]) == 1
    with pytest.raises(NetlistError):
        merge_fingers.merge("* no devices\n.subckt empty a b\nCw0 a b 1f\n.ends empty\n")
    with pytest.raises(NetlistError):
        merge_fingers.merge(".subckt one a g b\nX0 a g b b sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1.0.0u l=1u\n.ends one\n")


# -----------------------------------------------------------------------------
# Couplings
# -----------------------------------------------------------------------------

def capacitors(text):
    """{(net, net): farads} of every capacitor, nets in sorted order."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            found[tuple(sorted(words[1:3]))] = value(words[3])
    return found


def test_weak_couplings_grounded_on_both_sides():
    found = capacitors(merge_fingers.ground_couplings((CASES / "couplings.spice").read_text()))
    assert found[("P1", "P2")] == pytest.approx(0.7e-15)
    assert found[("gtv", "s")] == pytest.approx(0.05e-15)
    assert found[("P1", "xa2_fl")] == pytest.approx(0.03e-15)
    assert found[("P1", "VSS")] == pytest.approx(1.2e-15)
    assert found[("P2", "VSS")] == pytest.approx(0.4e-15)
    assert found[("VSS", "dl")] == pytest.approx(0.3e-15)
    assert found[("VSS", "gtv")] == pytest.approx(0.7e-15)
    assert ("P1", "gtv") not in found and ("P2", "gtv") not in found
    assert len(found) == 7


def test_grounding_keeps_devices_and_capacitance():
    text = (CASES / "couplings.spice").read_text()
    grounded = merge_fingers.ground_couplings(text)
    assert "X0 P1 gtv s VSS sg13_hv_nmos" in grounded
    assert grounded.index("Cg") < grounded.index(".ends cell")
    assert merge_fingers.capacitance(grounded) >= merge_fingers.capacitance(text)


def test_garbled_coupling_fails():
    with pytest.raises(NetlistError):
        merge_fingers.ground_couplings(".subckt c a b VSS\nCw0 a b\n.ends c\n")
    with pytest.raises(NetlistError):
        merge_fingers.ground_couplings(".subckt c a b VSS\nCw0 a b -1f\n.ends c\n")
    with pytest.raises(NetlistError):
        merge_fingers.ground_couplings(".subckt c a b VSS\nCw0 a b many\n.ends c\n")
    with pytest.raises(NetlistError):
        merge_fingers.ground_couplings("Cw0 a b 1f\n")
