"""Layout of cp: places the kit's devices in rows and wires them in Magic, then writes build/layout/cp.gds."""

import os
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
MAGICRC = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

MODELS = {
    "n": "sky130_fd_pr__nfet_01v8",
    "nl": "sky130_fd_pr__nfet_01v8_lvt",
    "p": "sky130_fd_pr__pfet_01v8",
    "pl": "sky130_fd_pr__pfet_01v8_lvt",
}

# Devices: kind, finger width, length, fingers, drain, gate, source. Nets of the sub-sheets carry
# their sheet's name. Split devices are parallel units of the schematic's finger, and the dummies
# have every terminal on their rail.
DEVICES = {
    # bias
    "XMB1": ("pl", 4, 2, 1, "ibias", "ibias", "vdd"),
    "XMB2": ("pl", 4, 2, 4, "vbn", "ibias", "vdd"),
    "XMB3": ("n", 1.7, 4.2, 12, "vbn", "vbn", "vss"),
    "XMB4": ("n", 1.7, 4.2, 12, "vbp", "vbn", "vss"),
    "XMB5": ("p", 9.2, 4, 4, "vbp", "vbp", "vdd"),

    # main pump and replica, sources and sinks in halves
    "main.XMSRC.a": ("p", 9.2, 4, 5, "main_source_drain", "vbp", "vdd"),
    "main.XMSRC.b": ("p", 9.2, 4, 5, "main_source_drain", "vbp", "vdd"),
    "replica.XMSRC.a": ("p", 9.2, 4, 5, "replica_source_drain", "vbp", "vdd"),
    "replica.XMSRC.b": ("p", 9.2, 4, 5, "replica_source_drain", "vbp", "vdd"),
    "source.dummy.left": ("p", 9.2, 4, 1, "vdd", "vdd", "vdd"),
    "source.dummy.right": ("p", 9.2, 4, 1, "vdd", "vdd", "vdd"),
    "main.XMSNK.a": ("n", 1.7, 4.2, 13, "main_sink_drain", "vbn", "vss"),
    "main.XMSNK.b": ("n", 1.7, 4.2, 13, "main_sink_drain", "vbn", "vss"),
    "replica.XMSNK.a": ("n", 1.7, 4.2, 13, "replica_sink_drain", "vbn", "vss"),
    "replica.XMSNK.b": ("n", 1.7, 4.2, 13, "replica_sink_drain", "vbn", "vss"),
    "sink.dummy.left": ("n", 1.7, 4.2, 1, "vss", "vss", "vss"),
    "sink.dummy.right": ("n", 1.7, 4.2, 1, "vss", "vss", "vss"),
    "main.XMTRIM": ("n", 3, 4, 1, "main_sink_drain", "trim", "vss"),
    "replica.XMTRIM": ("n", 3, 4, 1, "replica_sink_drain", "trim", "vss"),

    # main pump switches and their gate drivers
    "main.XMSOUT": ("pl", 16, 0.35, 1, "vctrl", "main_gate_source_out", "main_source_drain"),
    "main.XMSDUM": ("pl", 16, 0.35, 1, "dummy", "main_gate_source_dummy", "main_source_drain"),
    "main.XMKOUT": ("nl", 4, 0.15, 1, "vctrl", "main_gate_sink_out", "main_sink_drain"),
    "main.XMKDUM": ("nl", 4, 0.15, 1, "dummy", "main_gate_sink_dummy", "main_sink_drain"),
    "main.XMNEN": ("n", 0.42, 0.15, 1, "main_enable_b", "pump_enable", "vss"),
    "main.XMPEN": ("p", 0.84, 0.15, 1, "main_enable_b", "pump_enable", "vdd"),
    "main.XMNSOA": ("n", 4, 0.15, 1, "main_gate_source_out", "up", "main_nand_source"),
    "main.XMNSOB": ("n", 4, 0.15, 1, "main_nand_source", "pump_enable", "vss"),
    "main.XMPSOA": ("p", 4, 0.15, 1, "main_gate_source_out", "up", "vdd"),
    "main.XMPSOB": ("p", 4, 0.15, 1, "main_gate_source_out", "pump_enable", "vdd"),
    "main.XMNSDA": ("n", 2, 0.15, 1, "main_gate_source_dummy", "upb", "vss"),
    "main.XMNSDB": ("n", 2, 0.15, 1, "main_gate_source_dummy", "main_enable_b", "vss"),
    "main.XMPSDA": ("p", 8, 0.15, 1, "main_gate_source_dummy", "upb", "main_nor_source"),
    "main.XMPSDB": ("p", 8, 0.15, 1, "main_nor_source", "main_enable_b", "vdd"),
    "main.XMNKOA": ("n", 2, 0.15, 1, "main_gate_sink_out", "dnb", "vss"),
    "main.XMNKOB": ("n", 2, 0.15, 1, "main_gate_sink_out", "main_enable_b", "vss"),
    "main.XMPKOA": ("p", 8, 0.15, 1, "main_gate_sink_out", "dnb", "main_nor_sink"),
    "main.XMPKOB": ("p", 8, 0.15, 1, "main_nor_sink", "main_enable_b", "vdd"),
    "main.XMNKDA": ("n", 4, 0.15, 1, "main_gate_sink_dummy", "dn", "main_nand_sink"),
    "main.XMNKDB": ("n", 4, 0.15, 1, "main_nand_sink", "pump_enable", "vss"),
    "main.XMPKDA": ("p", 4, 0.15, 1, "main_gate_sink_dummy", "dn", "vdd"),
    "main.XMPKDB": ("p", 4, 0.15, 1, "main_gate_sink_dummy", "pump_enable", "vdd"),

    # replica switches and sensing node reset
    "replica.XMSW": ("pl", 16, 0.35, 1, "sense", "vss", "replica_source_drain"),
    "replica.XMKW": ("nl", 4, 0.15, 1, "sense", "vdd", "replica_sink_drain"),
    "replica.XMRN": ("nl", 1, 0.15, 1, "sense", "reset", "dummy"),
    "replica.XMRP": ("pl", 1, 0.35, 1, "sense", "reset_b", "dummy"),

    # comparator clock and reset delay
    "comparator.XMNCK1": ("n", 0.42, 0.15, 1, "comparator_clock_b", "ref_clk", "vss"),
    "comparator.XMPCK1": ("p", 0.84, 0.15, 1, "comparator_clock_b", "ref_clk", "vdd"),
    "comparator.XMNCK2": ("n", 1, 0.15, 1, "comparator_clock", "comparator_clock_b", "vss"),
    "comparator.XMPCK2": ("p", 2, 0.15, 1, "comparator_clock", "comparator_clock_b", "vdd"),
    "comparator.XMNDL1": ("n", 0.42, 1.5, 1, "comparator_delay1", "comparator_clock", "vss"),
    "comparator.XMPDL1": ("p", 0.84, 0.15, 1, "comparator_delay1", "comparator_clock", "vdd"),
    "comparator.XMNDL2": ("n", 0.42, 0.15, 1, "comparator_delay2", "comparator_delay1", "vss"),
    "comparator.XMPDL2": ("p", 0.84, 1.5, 1, "comparator_delay2", "comparator_delay1", "vdd"),
    "comparator.XMNDL3": ("n", 0.5, 0.15, 1, "reset_b", "comparator_delay2", "vss"),
    "comparator.XMPDL3": ("p", 1, 0.15, 1, "reset_b", "comparator_delay2", "vdd"),
    "comparator.XMNDL4": ("n", 0.5, 0.15, 1, "reset", "reset_b", "vss"),
    "comparator.XMPDL4": ("p", 1, 0.15, 1, "reset", "reset_b", "vdd"),

    # comparator preamplifier
    "comparator.XMAN1": ("nl", 6, 1, 1, "comparator_pre_n", "sense", "comparator_pre_tail_n"),
    "comparator.XMAN2": ("nl", 6, 1, 1, "comparator_pre_p", "dummy", "comparator_pre_tail_n"),
    "comparator.XMANT": ("n", 1.7, 4.2, 3, "comparator_pre_tail_n", "vbn", "vss"),
    "comparator.XMAP1": ("pl", 6, 1, 1, "comparator_fold_1", "sense", "comparator_pre_tail_p"),
    "comparator.XMAP2": ("pl", 6, 1, 1, "comparator_fold_2", "dummy", "comparator_pre_tail_p"),
    "comparator.XMAPT": ("p", 9.2, 4, 1, "comparator_pre_tail_p", "vbp", "vdd"),
    "comparator.XMAF1": ("n", 2, 2, 1, "comparator_fold_1", "comparator_fold_1", "vss"),
    "comparator.XMAF2": ("n", 2, 2, 1, "comparator_fold_2", "comparator_fold_2", "vss"),
    "comparator.XMAF1C": ("n", 2, 2, 1, "comparator_pre_p", "comparator_fold_1", "vss"),
    "comparator.XMAF2C": ("n", 2, 2, 1, "comparator_pre_n", "comparator_fold_2", "vss"),
    "comparator.XMAL1": ("pl", 2, 2, 1, "comparator_pre_n", "comparator_pre_n", "vdd"),
    "comparator.XMAL2": ("pl", 2, 2, 1, "comparator_pre_p", "comparator_pre_p", "vdd"),

    # comparator StrongARM
    "comparator.XM1": ("n", 4, 0.6, 1, "comparator_node_p", "comparator_pre_p", "comparator_tail"),
    "comparator.XM2": ("n", 4, 0.6, 1, "comparator_node_q", "comparator_pre_n", "comparator_tail"),
    "comparator.XMT": ("n", 2, 0.15, 1, "comparator_tail", "comparator_clock", "vss"),
    "comparator.XM3": ("n", 1, 0.15, 1, "comparator_out_n", "comparator_out_p", "comparator_node_p"),
    "comparator.XM4": ("n", 1, 0.15, 1, "comparator_out_p", "comparator_out_n", "comparator_node_q"),
    "comparator.XM5": ("p", 1, 0.15, 1, "comparator_out_n", "comparator_out_p", "vdd"),
    "comparator.XM6": ("p", 1, 0.15, 1, "comparator_out_p", "comparator_out_n", "vdd"),
    "comparator.XM7": ("p", 0.5, 0.15, 1, "comparator_out_n", "comparator_clock", "vdd"),
    "comparator.XM8": ("p", 0.5, 0.15, 1, "comparator_out_p", "comparator_clock", "vdd"),
    "comparator.XM9": ("p", 0.5, 0.15, 1, "comparator_node_p", "comparator_clock", "vdd"),
    "comparator.XM10": ("p", 0.5, 0.15, 1, "comparator_node_q", "comparator_clock", "vdd"),

    # comparator output inverters and NOR latch
    "comparator.XMNOA": ("n", 0.42, 0.15, 1, "comparator_set", "comparator_out_n", "vss"),
    "comparator.XMPOA": ("p", 0.84, 0.15, 1, "comparator_set", "comparator_out_n", "vdd"),
    "comparator.XMNOB": ("n", 0.42, 0.15, 1, "comparator_clear", "comparator_out_p", "vss"),
    "comparator.XMPOB": ("p", 0.84, 0.15, 1, "comparator_clear", "comparator_out_p", "vdd"),
    "comparator.XMNLAA": ("n", 0.42, 0.15, 1, "decision", "comparator_clear", "vss"),
    "comparator.XMNLAB": ("n", 0.42, 0.15, 1, "decision", "decision_b", "vss"),
    "comparator.XMPLAA": ("p", 0.84, 0.15, 1, "decision", "comparator_clear", "comparator_latch_a"),
    "comparator.XMPLAB": ("p", 0.84, 0.15, 1, "comparator_latch_a", "decision_b", "vdd"),
    "comparator.XMNLBA": ("n", 0.42, 0.15, 1, "decision_b", "comparator_set", "vss"),
    "comparator.XMNLBB": ("n", 0.42, 0.15, 1, "decision_b", "decision", "vss"),
    "comparator.XMPLBA": ("p", 0.84, 0.15, 1, "decision_b", "comparator_set", "comparator_latch_b"),
    "comparator.XMPLBB": ("p", 0.84, 0.15, 1, "comparator_latch_b", "decision", "vdd"),

    # trim integrator
    "trim.XMBN": ("n", 1.7, 4.2, 1, "trim_int_bias_p", "vbn", "vss"),
    "trim.XMBPD": ("pl", 0.84, 1, 1, "trim_int_bias_p", "trim_int_bias_p", "vdd"),
    "trim.XMBP": ("p", 1.2, 2, 1, "trim_int_bias_n", "vbp", "vdd"),
    "trim.XMBND": ("n", 0.84, 1, 1, "trim_int_bias_n", "trim_int_bias_n", "vss"),
    "trim.XMIP1": ("pl", 0.42, 5.5, 1, "trim_stack_p", "trim_int_bias_p", "vdd"),
    "trim.XMIP2": ("pl", 0.42, 5.5, 1, "trim_charge_p", "trim_int_bias_p", "trim_stack_p"),
    "trim.XMSP": ("p", 0.42, 0.15, 1, "trim", "decision_b", "trim_charge_p"),
    "trim.XMSN": ("n", 0.42, 0.15, 1, "trim", "decision_b", "trim_charge_n"),
    "trim.XMIN2": ("n", 0.42, 9.5, 1, "trim_charge_n", "trim_int_bias_n", "trim_stack_n"),
    "trim.XMIN1": ("n", 0.42, 9.5, 1, "trim_stack_n", "trim_int_bias_n", "vss"),

    # OTA holding dummy at vctrl
    "ota.XMN1": ("nl", 10, 1, 1, "ota_fold_n1", "vctrl", "ota_tail_n"),
    "ota.XMN2": ("nl", 10, 1, 1, "ota_fold_n2", "dummy", "ota_tail_n"),
    "ota.XMNT": ("n", 1.7, 4.2, 3, "ota_tail_n", "vbn", "vss"),
    "ota.XMP1": ("pl", 10, 1, 1, "ota_fold_p1", "vctrl", "ota_tail_p"),
    "ota.XMP2": ("pl", 10, 1, 1, "ota_fold_p2", "dummy", "ota_tail_p"),
    "ota.XMPT": ("p", 9.2, 4, 1, "ota_tail_p", "vbp", "vdd"),
    "ota.XMPA1": ("pl", 4, 1, 1, "ota_fold_n1", "ota_fold_n1", "vdd"),
    "ota.XMPA2": ("pl", 4, 1, 1, "ota_fold_n2", "ota_fold_n2", "vdd"),
    "ota.XMPA1C": ("pl", 4, 1, 1, "ota_turn_n", "ota_fold_n1", "vdd"),
    "ota.XMPA2C": ("pl", 4, 1, 1, "ota_x", "ota_fold_n2", "vdd"),
    "ota.XMNC1": ("n", 2, 1, 1, "ota_turn_n", "ota_turn_n", "vss"),
    "ota.XMNC1C": ("n", 2, 1, 1, "ota_x", "ota_turn_n", "vss"),
    "ota.XMNB1": ("n", 2, 1, 1, "ota_fold_p1", "ota_fold_p1", "vss"),
    "ota.XMNB2": ("n", 2, 1, 1, "ota_fold_p2", "ota_fold_p2", "vss"),
    "ota.XMNB1C": ("n", 2, 1, 1, "ota_turn_p", "ota_fold_p1", "vss"),
    "ota.XMNB2C": ("n", 2, 1, 1, "ota_x", "ota_fold_p2", "vss"),
    "ota.XMPC2": ("pl", 4, 1, 1, "ota_turn_p", "ota_turn_p", "vdd"),
    "ota.XMPC2C": ("pl", 4, 1, 1, "ota_x", "ota_turn_p", "vdd"),
    "ota.XMPO": ("pl", 10, 0.5, 4, "dummy", "ota_x", "vdd"),
    "ota.XMNO.a": ("n", 1.7, 4.2, 21, "dummy", "vbn", "vss"),
    "ota.XMNO.b": ("n", 1.7, 4.2, 21, "dummy", "vbn", "vss"),
}

# MIM capacitors: width, length, top plate, bottom plate
CAPS = {
    "XCBP": (22, 22, "vbp", "vdd"),
    "XCBN": (22, 22, "vbn", "vss"),
    "trim.XCINT1": (22.4, 22.4, "trim", "vss"),
    "trim.XCINT2": (22.4, 22.4, "trim", "vss"),
    "ota.XCC": (22, 22, "ota_x", "dummy"),
    "XCDUM": (15, 15, "dummy", "vss"),
    "replica.XCSENSE": (7, 7, "sense", "vss"),
}

# Rows from the bottom up, devices from left to right
ROWS = [
    ["sink.dummy.left", "main.XMTRIM", "main.XMSNK.a", "replica.XMSNK.a",
     "replica.XMSNK.b", "main.XMSNK.b", "replica.XMTRIM", "sink.dummy.right"],
    ["replica.XMSW", "main.XMSDUM", "main.XMSOUT",
     "source.dummy.left", "main.XMSRC.a", "replica.XMSRC.a", "replica.XMSRC.b", "main.XMSRC.b",
     "source.dummy.right", "XMB5", "XMB1", "XMB2", "ota.XMPT", "ota.XMP1", "ota.XMP2", "ota.XMPO",
     "ota.XMPA1", "ota.XMPA2", "ota.XMPA1C", "ota.XMPA2C", "ota.XMPC2", "ota.XMPC2C"],
    ["replica.XMKW", "main.XMKDUM", "main.XMKOUT", "ota.XMNT", "ota.XMN1", "ota.XMN2",
     "ota.XMNC1", "ota.XMNC1C", "ota.XMNB1", "ota.XMNB2", "ota.XMNB1C", "ota.XMNB2C", "ota.XMNO.a", "ota.XMNO.b"],
    ["comparator.XMPCK1", "comparator.XMNCK1", "comparator.XMNCK2", "comparator.XMPCK2",
     "comparator.XMPDL1", "comparator.XMNDL1", "comparator.XMNDL2", "comparator.XMPDL2",
     "comparator.XMPDL3", "comparator.XMNDL3", "comparator.XMNDL4", "comparator.XMPDL4",
     "replica.XMRP", "replica.XMRN",
     "comparator.XMAN1", "comparator.XMAP1", "comparator.XMAN2", "comparator.XMAP2",
     "comparator.XMANT", "comparator.XMAPT", "comparator.XMAF1", "comparator.XMAF1C",
     "comparator.XMAL2", "comparator.XMAL1", "comparator.XMAF2C", "comparator.XMAF2",
     "comparator.XM9", "comparator.XM1", "comparator.XM3", "comparator.XM5", "comparator.XM7",
     "comparator.XMT", "comparator.XM8", "comparator.XM6", "comparator.XM4", "comparator.XM2", "comparator.XM10",
     "comparator.XMNOA", "comparator.XMPOA", "comparator.XMNOB", "comparator.XMPOB",
     "comparator.XMNLAA", "comparator.XMPLAA", "comparator.XMPLAB", "comparator.XMNLAB",
     "comparator.XMNLBA", "comparator.XMPLBA", "comparator.XMPLBB", "comparator.XMNLBB"],
    ["main.XMNEN", "main.XMPEN", "main.XMPSOA", "main.XMNSOA", "main.XMNSOB", "main.XMPSOB",
     "main.XMPSDA", "main.XMPSDB", "main.XMNSDB", "main.XMNSDA",
     "main.XMNKOA", "main.XMNKOB", "main.XMPKOB", "main.XMPKOA",
     "main.XMPKDA", "main.XMNKDA", "main.XMNKDB", "main.XMPKDB", "XMB3", "XMB4",
     "trim.XMIP1", "trim.XMIP2", "trim.XMSP", "trim.XMIN2", "trim.XMSN", "trim.XMIN1",
     "trim.XMBND", "trim.XMBPD", "trim.XMBN", "trim.XMBP"],
]
# the row whose devices share the comparator's own guard ring
COMPARATOR_ROW = 3
CAP_ROW = ["replica.XCSENSE", "XCDUM", "XCBN", "XCBP", "trim.XCINT1", "trim.XCINT2", "ota.XCC"]

PORTS = ["up", "upb", "dn", "dnb", "ref_clk", "pump_enable", "ibias", "vctrl", "vdd", "vss"]
# Other spines keep away from the quiet nets. A 1.8 V edge on a neighbouring spine moved the 2 pF
# trim node by 2 mV, more than two of its steps. Sense keeps 6 um because reset falls as the
# sensing window opens, and its spine at 4 um added about 0.3 fF to sense.
QUIET = ["sense", "trim"]
QUIET_CLEARANCE = {"sense": 6.0, "trim": 3.0}
# The comparator's signal path keeps an empty track height from the nets that switch at the edges
# of the sensing window. Beside the comparator clock, dummy took 12 fF and dipped by 8 mV as the
# window opened, and one preamplifier output took 1.7 fF more than the other, which the StrongARM
# read as an offset of tens of mV.
SIGNALS = ["sense", "dummy", "comparator_pre_p", "comparator_pre_n", "comparator_node_p", "comparator_node_q",
           "comparator_out_p", "comparator_out_n"]
TIMING = ["comparator_clock", "comparator_clock_b", "reset", "reset_b", "ref_clk"]
PROBED = ["trim", "vbp", "vbn", "dummy", "sense", "reset", "reset_b", "decision", "decision_b"]

# spacing and wire sizes, um
DEVICE_GAP = 1.5
CAP_GAP = 5.0
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
CHANNEL_MARGIN = 2.0
RING_CLEARANCE = 0.8
TRACK_GAP = 1.0
SPINE_WIDTH = 0.5
SPINE_PITCH = 1.0
COLUMN_WIDTH = 0.23
VIA1 = 0.26
VIA2 = 0.32
VIA3 = 0.32


def grid(value):
    return round(value / 0.005) * 0.005


def device_parameters(kind, w, l, nf):
    return f"w {w} l {l} nf {nf} guard 1 topc 0 botc 1"


def cell_key(kind, w, l, nf):
    return f"{kind}_{w}_{l}_{nf}"


def run_magic(script, name):
    path = BUILD / f"{name}.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(path)],
                            cwd=BUILD, capture_output=True, text=True)
    (BUILD / f"{name}.log").write_text(result.stdout + result.stderr)
    # Magic exits 0 after most errors, so an empty or missing GDS counts as a failure too.
    written = BUILD / f"{name}.gds"
    if result.returncode != 0 or not written.is_file() or written.stat().st_size == 0:
        sys.exit(f"magic failed on {path}, see {name}.log")


def boxes(cell, layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()]


def measure_devices():
    """Generate one copy of each distinct device and read where its terminals lie."""
    kinds = {cell_key(*DEVICES[name][:4]): DEVICES[name][:4] for name in DEVICES}
    lines = ["load library -force", "snap internal"]
    x = 0
    for key, (kind, w, l, nf) in kinds.items():
        lines.append(f"box {x}um 0um {x}um 0um")
        lines.append(f"magic::gencell sky130::{MODELS[kind]} {key} {device_parameters(kind, w, l, nf)}")
        x += 400
    caps = {f"cap_{w}_{l}": (w, l) for w, l, _, _ in CAPS.values()}
    for key, (w, l) in caps.items():
        lines.append(f"box {x}um 0um {x}um 0um")
        lines.append(f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 {key} w {w} l {l}")
        x += 400
    lines.append("gds write library.gds")
    run_magic("\n".join(lines), "library")

    layout = kdb.Layout()
    layout.read(str(BUILD / "library.gds"))
    top = layout.cell("library")
    dbu = layout.dbu
    found = {}
    for instance in top.each_inst():
        found[round(instance.trans.disp.x * dbu / 400)] = instance.cell
    geometry = {}
    for position, key in enumerate(list(kinds) + list(caps)):
        cell = found[position]
        um = lambda box: (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
        boundary = um(boxes(cell, layout, 235, 4)[0])
        if key.startswith("cap_"):
            plate = max((um(b) for b in boxes(cell, layout, 70, 20)), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            contact = [um(b) for b in boxes(cell, layout, 71, 20)]
            contact = max(contact, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            geometry[key] = {"boundary": boundary, "plate": plate, "contact": contact}
            continue
        kind, w, l, nf = kinds[key]
        metal = sorted((um(b) for b in boxes(cell, layout, 68, 20)), key=lambda b: b[0])
        columns = [b for b in metal if b[3] - b[1] > 0.4 and b[3] - b[1] >= b[2] - b[0]]
        gates = [b for b in metal if b not in columns]
        ring = [um(b) for b in boxes(cell, layout, 67, 20)]
        ring_top = max((b for b in ring if b[2] - b[0] > b[3] - b[1]), key=lambda b: b[3])
        ring_left = min((b for b in ring if b[3] - b[1] > b[2] - b[0]), key=lambda b: b[0])
        if len(columns) != nf + 1 or len(gates) != nf:
            sys.exit(f"{key}: found {len(columns)} contact columns and {len(gates)} gate contacts")
        well = [um(b) for b in boxes(cell, layout, 64, 20)]
        geometry[key] = {"boundary": boundary, "columns": columns, "gates": gates,
                         "ring_top": ring_top, "ring_left": ring_left, "well": well[0] if well else None}
    return geometry


class Drawing:
    """Magic commands for the top cell, in um."""

    def __init__(self):
        self.lines = ["load cp -force", "snap internal"]

    def paint(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((grid(x1), grid(x2)))
        y1, y2 = sorted((grid(y1), grid(y2)))
        self.lines.append(f"box {x1:.3f}um {y1:.3f}um {x2:.3f}um {y2:.3f}um")
        self.lines.append(f"paint {layer}")

    def square(self, layer, x, y, size):
        self.paint(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, layer, x1, y1, x2, y2):
        self.lines.append(f"box {grid(x1):.3f}um {grid(y1):.3f}um {grid(x2):.3f}um {grid(y2):.3f}um")
        self.lines.append(f"label {text} c {layer}")


def guard_ring(drawing, box, rail_y):
    """A p-tap ring on box (left, bottom, right, top), tied by its left side to the track at rail_y."""
    left, bottom, right, top = box
    for x1, y1, x2, y2 in [(left, bottom, right, bottom + 0.29), (left, top - 0.29, right, top),
                           (left, bottom, left + 0.29, top), (right - 0.29, bottom, right, top)]:
        drawing.paint("psd", x1, y1, x2, y2)
        if x2 - x1 > y2 - y1:
            drawing.paint("psc", x1 + 0.4, y1 + 0.06, x2 - 0.4, y2 - 0.06)
            drawing.paint("li", x1, y1 + 0.06, x2, y2 - 0.06)
        else:
            drawing.paint("psc", x1 + 0.06, y1 + 0.4, x2 - 0.06, y2 - 0.4)
            drawing.paint("li", x1 + 0.06, y1, x2 - 0.06, y2)
    tie = top - 0.8
    drawing.paint("mcon", left + 0.06, tie, left + 0.23, tie + 0.17)
    drawing.paint("metal1", left, tie - 0.06, left + 0.29, rail_y)
    drawing.square("metal1", left + 0.145, rail_y, 0.32)
    drawing.square("via1", left + 0.145, rail_y, VIA1)


def build():
    BUILD.mkdir(parents=True, exist_ok=True)
    for stale in BUILD.glob("*.mag"):
        stale.unlink()
    geometry = measure_devices()
    drawing = Drawing()

    def device(name):
        return geometry[cell_key(*DEVICES[name][:4])]

    def size(name):
        box = device(name)["boundary"]
        return box[2] - box[0], box[3] - box[1]

    # Channels lie between the rows. The part under row r holds the gates of row r, and the part
    # over row r holds its drains, sources and rails. One more part, over the last row, holds the
    # capacitors' plates.
    top_part = ("gate", len(ROWS))
    parts = [(kind, r) for r in range(len(ROWS)) for kind in ("gate", "terminal")] + [top_part]
    order = {part: number for number, part in enumerate(parts)}

    # devices from left to right in each row
    device_x = {}
    for row in ROWS:
        x = 0.0
        for name in row:
            device_x[name] = x
            x += size(name)[0] + DEVICE_GAP
    cap_x = {}
    x = 0.0
    for name in CAP_ROW:
        w, l = CAPS[name][:2]
        cap = geometry[f"cap_{w}_{l}"]
        cap_x[name] = x + 2.0
        x += 2.0 + (cap["plate"][2] - cap["boundary"][0]) + CAP_GAP

    # where each terminal meets its channel, before anything is drawn
    points = defaultdict(lambda: defaultdict(list))
    for r, row in enumerate(ROWS):
        for name in row:
            kind, _, _, _, drain, gate, source = DEVICES[name]
            geo = device(name)
            dx = device_x[name] - geo["boundary"][0]
            for number, column in enumerate(geo["columns"]):
                points[("terminal", r)][source if number % 2 == 0 else drain].append((column[0] + column[2]) / 2 + dx)
            points[("gate", r)][gate].append((geo["gates"][0][0] + geo["gates"][0][2]) / 2 + dx)
            ring = geo["ring_left"]
            points[("terminal", r)]["vdd" if kind.startswith("p") else "vss"].append((ring[0] + ring[2]) / 2 + dx)
    first, last = ROWS[COMPARATOR_ROW][0], ROWS[COMPARATOR_ROW][-1]
    comparator_ring = [device_x[first] - RING_CLEARANCE, None,
                       device_x[last] + size(last)[0] + RING_CLEARANCE, None]
    points[("terminal", COMPARATOR_ROW)]["vss"].append(comparator_ring[0] + 0.145)

    drops = []
    for name in CAP_ROW:
        w, l, top_net, bottom_net = CAPS[name]
        cap = geometry[f"cap_{w}_{l}"]
        dx = cap_x[name] - cap["boundary"][0]
        bottom_drop = cap["plate"][2] + dx - 1.0
        top_drop = cap["plate"][0] + dx - 2.0
        points[top_part][bottom_net].append(bottom_drop)
        points[top_part][top_net].append(top_drop)
        drops += [bottom_drop, top_drop]

    # Each net in more than one part gets a metal3 spine near the middle of its terminals. A spine
    # that would come within a pitch of another over the same channels, or of a capacitor's drop,
    # moves to the next free place.
    nets = defaultdict(list)
    for part in parts:
        for net in points[part]:
            nets[net].append(part)
    occupied = [(x, order[top_part], order[top_part], SPINE_PITCH) for x in drops]
    spine_x = {}
    for net, used in nets.items():
        if len(used) < 2 and net not in PORTS and net not in PROBED:
            continue
        xs = sorted(x for part in used for x in points[part][net])
        first, last = min(order[part] for part in used), max(order[part] for part in used)
        clearance = QUIET_CLEARANCE.get(net, SPINE_PITCH)
        wanted = round(xs[len(xs) // 2] / SPINE_PITCH) * SPINE_PITCH
        for step in range(200):
            candidate = wanted + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
            if all(abs(candidate - x) >= max(clearance, other) or last < low or first > high
                   for x, low, high, other in occupied):
                break
        else:
            sys.exit(f"no place for the spine of {net}")
        spine_x[net] = candidate
        occupied.append((candidate, first, last, clearance))

    # Tracks share a height in their channel part wherever their spans leave a gap. In a terminal
    # part the quiet nets take the lowest heights, beside the rings of the row below, so their own
    # columns cross no other net's track on the way up.
    def placing_order(item):
        net, xs = item
        return (part[0] != "terminal" or net not in QUIET, min(xs + [spine_x.get(net, 1e9)]))

    spans = {}
    slot = {}
    slots_in = {}
    for part in parts:
        heights = []
        for net, xs in sorted(points[part].items(), key=placing_order):
            low = min(xs + ([spine_x[net]] if net in spine_x else []))
            high = max(xs + ([spine_x[net]] if net in spine_x else []))
            spans[(part, net)] = (low, high)
            avoid = TIMING if net in SIGNALS else SIGNALS if net in TIMING else []

            def taken(number, nets=None):
                return 0 <= number < len(heights) and any(
                    start - TRACK_GAP < high and low < end + TRACK_GAP and (nets is None or other in nets)
                    for start, end, other in heights[number])

            number = 0
            while taken(number) or taken(number - 1, avoid) or taken(number + 1, avoid):
                number += 1
            while len(heights) <= number:
                heights.append([])
            heights[number].append((low, high, net))
            slot[(part, net)] = number
        slots_in[part] = len(heights)

    # heights: gate part, row, terminal part, ... and the capacitors last
    part_y = {}
    row_y = []
    y = 0.0
    for r, row in enumerate(ROWS):
        part_y[("gate", r)] = y
        y += slots_in[("gate", r)] * TRACK_PITCH + CHANNEL_MARGIN
        row_y.append(y)
        y += max(size(name)[1] for name in row) + CHANNEL_MARGIN
        if r == COMPARATOR_ROW:
            comparator_ring[1] = row_y[r] - RING_CLEARANCE
            comparator_ring[3] = row_y[r] + max(size(name)[1] for name in row) + RING_CLEARANCE
        part_y[("terminal", r)] = y
        y += slots_in[("terminal", r)] * TRACK_PITCH
    part_y[top_part] = y
    y += slots_in[top_part] * TRACK_PITCH + CHANNEL_MARGIN + 1.0
    cap_y = y

    def track_y(part, net):
        return part_y[part] + slot[(part, net)] * TRACK_PITCH + TRACK_WIDTH / 2

    def land(x, y_value):
        drawing.square("metal1", x, y_value, 0.32)
        drawing.square("via1", x, y_value, VIA1)

    # devices, with their columns up, gates down and rings to their rail
    for r, row in enumerate(ROWS):
        wells = [[]]
        for name in row:
            kind, w, l, nf, drain, gate, source = DEVICES[name]
            geo = device(name)
            dx, dy = device_x[name] - geo["boundary"][0], row_y[r] - geo["boundary"][1]
            drawing.lines.append(f"box {grid(device_x[name]):.3f}um {grid(row_y[r]):.3f}um "
                                 f"{grid(device_x[name]):.3f}um {grid(row_y[r]):.3f}um")
            drawing.lines.append(f"magic::gencell sky130::{MODELS[kind]} {name.replace('.', '_')} "
                                 f"{device_parameters(kind, w, l, nf)}")

            for number, column in enumerate(geo["columns"]):
                net = source if number % 2 == 0 else drain
                centre = (column[0] + column[2]) / 2 + dx
                target = track_y(("terminal", r), net)
                drawing.paint("metal1", centre - COLUMN_WIDTH / 2, column[3] + dy - 0.1, centre + COLUMN_WIDTH / 2, target)
                land(centre, target)

            gates = geo["gates"]
            gate_bottom = min(g[1] for g in gates) + dy
            gate_top = max(g[3] for g in gates) + dy
            drawing.paint("metal1", gates[0][0] + dx, gate_bottom, gates[-1][2] + dx, gate_top)
            centre = (gates[0][0] + gates[0][2]) / 2 + dx
            target = track_y(("gate", r), gate)
            drawing.paint("metal1", centre - COLUMN_WIDTH / 2, target, centre + COLUMN_WIDTH / 2, gate_top)
            land(centre, target)

            rail = "vdd" if kind.startswith("p") else "vss"
            ring = geo["ring_left"]
            centre = (ring[0] + ring[2]) / 2 + dx
            corner = (geo["ring_top"][1] + geo["ring_top"][3]) / 2 + dy
            target = track_y(("terminal", r), rail)
            drawing.square("mcon", centre, corner, 0.17)
            drawing.paint("metal1", centre - 0.145, corner - 0.145, centre + 0.145, target)
            land(centre, target)

            if geo["well"]:
                well = geo["well"]
                wells[-1].append((well[0] + dx, well[1] + dy, well[2] + dx, well[3] + dy))
            elif wells[-1]:
                wells.append([])

        # one n-well under each run of neighbouring pfets, since separate wells need 1.27 um between them
        for run in wells:
            if run:
                drawing.paint("nwell", min(w[0] for w in run), min(w[1] for w in run),
                              max(w[2] for w in run), max(w[3] for w in run))

        if r == COMPARATOR_ROW:
            guard_ring(drawing, comparator_ring, track_y(("terminal", r), "vss"))

    # MIM capacitors over the last channel, plates down on metal3
    for name in CAP_ROW:
        w, l, top_net, bottom_net = CAPS[name]
        cap = geometry[f"cap_{w}_{l}"]
        dx, dy = cap_x[name] - cap["boundary"][0], cap_y - cap["boundary"][1]
        drawing.lines.append(f"box {grid(cap_x[name]):.3f}um {grid(cap_y):.3f}um {grid(cap_x[name]):.3f}um {grid(cap_y):.3f}um")
        drawing.lines.append(f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 {name.replace('.', '_')} w {w} l {l}")
        plate = [cap["plate"][0] + dx, cap["plate"][1] + dy, cap["plate"][2] + dx, cap["plate"][3] + dy]
        contact = [cap["contact"][0] + dx, cap["contact"][1] + dy, cap["contact"][2] + dx, cap["contact"][3] + dy]

        centre = plate[2] - 1.0
        target = track_y(top_part, bottom_net)
        drawing.paint("metal3", centre - SPINE_WIDTH / 2, target - 0.3, centre + SPINE_WIDTH / 2, plate[1] + 0.5)
        drawing.square("via2", centre, target, VIA2)
        drawing.square("metal2", centre, target, 0.5)

        # The top plate leaves on metal4 to a pad clear of the bottom plate, since capm.11 wants
        # 1.34 um from the plate to any other metal3.
        pad = plate[0] - 2.0
        middle = (contact[1] + contact[3]) / 2
        drawing.paint("metal4", pad - 0.4, middle - 0.4, contact[0] + 0.5, middle + 0.4)
        drawing.paint("metal3", pad - 0.4, middle - 0.4, pad + 0.4, middle + 0.4)
        drawing.square("via3", pad, middle, VIA3)
        target = track_y(top_part, top_net)
        drawing.paint("metal3", pad - SPINE_WIDTH / 2, target - 0.3, pad + SPINE_WIDTH / 2, middle)
        drawing.square("via2", pad, target, VIA2)
        drawing.square("metal2", pad, target, 0.5)

    # tracks and spines
    for (part, net), (low, high) in spans.items():
        y_value = track_y(part, net)
        drawing.paint("metal2", low - 0.3, y_value - TRACK_WIDTH / 2, high + 0.3, y_value + TRACK_WIDTH / 2)
    for net, x in spine_x.items():
        ys = [track_y(part, net) for part in nets[net]]
        for y_value in ys:
            drawing.square("via2", x, y_value, VIA2)
        drawing.paint("metal3", x - SPINE_WIDTH / 2, min(ys) - 0.4, x + SPINE_WIDTH / 2, max(ys) + 0.4)

    # labels on the spines
    for net in PORTS + [net for net in PROBED if net not in PORTS]:
        x = spine_x[net]
        y_value = min(track_y(part, net) for part in nets[net])
        drawing.label(net, "metal3", x - SPINE_WIDTH / 2, y_value - 0.2, x + SPINE_WIDTH / 2, y_value + 0.2)

    drawing.lines += ["select top cell", "gds write cp.gds"]
    run_magic("\n".join(drawing.lines), "cp")
    print(f"wrote {BUILD / 'cp.gds'}")


if __name__ == "__main__":
    build()
