"""The logic's outputs reach their cells: rawtide_top's d_ pins, their kit buffers, rawtide_core's
ports and the vco cell's bypass input, read from the netlists themselves."""

from pathlib import Path

from benches import loop
from benches.model_blocks import netlist_ports

ROOT = Path(__file__).resolve().parents[1]


def statements(path):
    """Each SPICE statement's words, continuation lines joined and comments dropped."""
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("*")]
    return [line.split() for line in "\n".join(lines).replace("\n+", " ").splitlines() if line.split()]


def subckt(path, name):
    """Ports and instance lines of one subcircuit."""
    body, inside = [], False
    for words in statements(path):
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return netlist_ports(path, name), body
        elif inside:
            body.append(words)
    raise AssertionError(f"{path} has no subcircuit {name}")


def instance_nodes(words):
    return [word for word in words[1:-1] if "=" not in word]


def test_every_logic_pin_of_the_top_is_buffered_onto_the_core_net_of_its_name():
    top_ports, top_body = subckt(ROOT / "spice/top.spice", "rawtide_top")
    core_ports, _ = subckt(ROOT / "spice/core.spice", "rawtide_core")
    core = next(words for words in top_body if words[-1] == "rawtide_core")
    core_nodes = dict(zip(core_ports, instance_nodes(core)))
    driven = [name for name in loop.LOGIC_OUTPUTS if f"d_{name}" in top_ports]
    assert "ring_bypass" in driven and "hold" in driven
    for name in driven:
        buffer = [words for words in top_body if words[-1] == "sky130_fd_sc_hd__buf_2" and words[1] == f"d_{name}"]
        assert len(buffer) == 1, name
        # buf_2's pins are A VGND VNB VPB VPWR X
        assert buffer[0][6] == core_nodes[name], name


def test_ring_bypass_reaches_the_vco_cells_bypass_input():
    _, core_body = subckt(ROOT / "spice/core.spice", "rawtide_core")
    vco_ports, _ = subckt(ROOT / "build/netlist/vco.spice", "vco")
    vco = [words for words in core_body if words[-1] == "vco"]
    assert len(vco) == 1
    assert dict(zip(vco_ports, instance_nodes(vco[0])))["bypass"] == "ring_bypass"
