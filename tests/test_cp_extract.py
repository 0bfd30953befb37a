import pytest

from layout import cp_extract

PORTS = ["in", "out", "vdd", "vss"]

# three fingers of one nfet, drain and source alternating, and one pfet
FINGERS = """* NGSPICE file created from extracted_flat.ext - technology: sky130A

.subckt extracted_flat
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1.7 l=4.2
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2
+ as=0.1 ps=1 w=1.7 l=4.2
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1.7 l=4.2
X3 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=3 as=0.3 ps=3 w=4 l=0.15
X4 out vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7
C0 out in 1.5f
C1 out vss 2.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def values(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_become_one_device():
    text, fingers, count = cp_extract.merge_fingers(FINGERS, PORTS)
    assert (fingers, count) == (4, 2)
    nfet, pfet = devices(text)
    assert nfet[1:6] == ["out", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    merged = values(nfet)
    assert float(merged["w"]) == pytest.approx(5.1)
    assert merged["nf"] == "3"
    assert float(merged["l"]) == pytest.approx(4.2)
    # drain and source areas follow the swapped finger
    assert float(merged["ad"]) == pytest.approx(0.3)
    assert float(merged["as"]) == pytest.approx(0.6)
    assert float(merged["pd"]) == pytest.approx(3)
    assert float(merged["ps"]) == pytest.approx(6)
    assert values(pfet)["nf"] == "1"
    assert float(values(pfet)["w"]) == pytest.approx(4)


def test_ports_in_schematic_order_and_passives_kept():
    text, _, _ = cp_extract.merge_fingers(FINGERS, ["vss", "out", "in", "vdd"], cell="block")
    lines = text.splitlines()
    assert lines[0].startswith("* cp, extracted by Magic")
    assert lines[1] == ".subckt block vss out in vdd"
    assert "X4 out vss sky130_fd_pr__cap_mim_m3_1 l=7 w=7" in lines
    assert "C0 in out 1.5f" in lines and "C1 out vss 2.5f" in lines
    assert lines[-1] == ".ends"


def test_coupling_capacitors_come_out_in_one_order_whatever_order_magic_wrote():
    shuffled = FINGERS.replace("C0 out in 1.5f\nC1 out vss 2.5f", "C7 vss out 2.5f\nC3 in out 1.5f")
    assert shuffled != FINGERS
    assert cp_extract.merge_fingers(shuffled, PORTS) == cp_extract.merge_fingers(FINGERS, PORTS)


@pytest.mark.parametrize("gates", [("in", "out"), ("out", "in")])
def test_unequal_gates_stay_apart_in_either_order(gates):
    first, second = gates
    text = (".subckt extracted_flat\n"
            f"X0 out {first} vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\n"
            f"X1 out {second} vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n"
            ".ends\n")
    merged, fingers, count = cp_extract.merge_fingers(text, PORTS[:2])
    assert (fingers, count) == (2, 2)
    widths = {words[2]: float(values(words)["w"]) for words in devices(merged)}
    assert widths == {first: 1, second: 2}


def test_unlabelled_port_fails():
    with pytest.raises(cp_extract.ExtractError, match="not labelled"):
        cp_extract.merge_fingers(FINGERS, PORTS + ["bias"])


def test_garbled_parameter_fails():
    garbled = FINGERS.replace("l=0.15", "l0.15")
    with pytest.raises(cp_extract.ExtractError, match="unparsed"):
        cp_extract.merge_fingers(garbled, PORTS)


def test_missing_width_fails():
    with pytest.raises(cp_extract.ExtractError, match="without w"):
        cp_extract.merge_fingers(FINGERS.replace(" w=4 ", " "), PORTS)


def test_hierarchical_netlist_fails():
    with pytest.raises(cp_extract.ExtractError, match="not one flat cell"):
        cp_extract.merge_fingers(FINGERS + ".subckt other a b\n.ends\n", PORTS)
