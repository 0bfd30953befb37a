"""The logic bench's loop: the device closed around the plant, checked edge by edge against the control reference."""

import json
import os
from collections import deque
from pathlib import Path

from cocotb.triggers import ReadOnly, Timer

from model import control
from model.control import Control, read_tables
from model.plant import DIV_FALL, DIV_RISE, REF_FALL, REF_RISE, Plant

ROOT = Path(__file__).resolve().parents[1]
COMPARED = ("p", "code", "coarse", "bbtrim", "band", "pump_enable", "hold", "ring_bypass", "lock", "reg_rdata")
# reg_addr walks over these between writes, so every register is compared, and an unused address too
READ_ADDRESSES = (control.FREQ, control.CTRL, control.STATUS, control.GAIN, 5)
# the first mismatch of each signal is logged
MISMATCHES_LOGGED = len(COMPARED)
RESET_START_PS = 1000
RESET_END_PS = 3000


class Harness:
    def __init__(self, dut, name, parameters, seed=1):
        self.summary = Path(os.environ.get("RAWTIDE_LOGIC_SUMMARY", ROOT / "build" / "logic" / "summary.jsonl"))
        self.dut = dut
        self.name = name
        self.parameters = parameters
        self.plant = Plant(parameters, seed=seed)
        self.reference = Control(read_tables(ROOT / "rtl" / "rawtide_tables.svh"))
        self.now_ps = 0
        self.cycles = 0
        self.writes = deque()
        self.write_now = None
        self.read_index = 0
        self.address = control.FREQ
        self.bb_input = 0
        self.hooks = []
        self.mismatches = 0
        self.mismatch_log = []
        self.mismatched = set()
        self.checks = []
        self.device = {}
        self.registers = {}
        self.lock_cycles = []

    # start and reset

    async def start(self):
        dut = self.dut
        for name, value in (("rst_n", 1), ("ref_clk", 0), ("div_clk", 0), ("bb_early", 0),
                            ("reg_addr", 0), ("reg_wdata", 0), ("reg_write", 0)):
            getattr(dut, name).value = value
        await self._wait_until(RESET_START_PS)
        self.set_reset(0)
        await self._settle()
        await self._wait_until(RESET_END_PS)
        self.set_reset(1)
        await self._settle()
        self.plant.drive(self.device)

    def set_reset(self, level):
        self.dut.rst_n.value = level
        self.reference.set_reset(level)

    async def _wait_until(self, time_ps):
        if time_ps > self.now_ps:
            await Timer(time_ps - self.now_ps, unit="ps")
            self.now_ps = time_ps

    # one plant event

    async def step(self):
        event = self.plant.advance()
        # Edges that round into one picosecond are taken a picosecond apart in the plant's order, so
        # the device and the reference see the same sequence, and no input is written after ReadOnly.
        await self._wait_until(max(round(event.time * 1e12), self.now_ps + 1))

        dut = self.dut
        if event.kind == REF_RISE:
            dut.ref_clk.value = 1
            self.reference.clock(ref=True, write=self.write_now)
            self.cycles += 1
        elif event.kind == DIV_RISE:
            dut.div_clk.value = 1
            self.reference.clock(div=True, bb_early=self.bb_input)
        elif event.kind == REF_FALL:
            dut.ref_clk.value = 0
            self.bb_input = self.plant.bb_early
            dut.bb_early.value = self.bb_input
            for hook in list(self.hooks):
                hook(self)
            self._present_register_port()
        elif event.kind == DIV_FALL:
            dut.div_clk.value = 0
        await self._settle()
        self.plant.drive(self.device)
        return event

    def _present_register_port(self):
        dut = self.dut
        if self.writes and self.reference.ref.running:
            self.write_now = self.writes.popleft()
            address, data = self.write_now
            dut.reg_write.value = 1
            dut.reg_wdata.value = data
        else:
            self.write_now = None
            dut.reg_write.value = 0
            address = READ_ADDRESSES[self.read_index % len(READ_ADDRESSES)]
            self.read_index += 1
        dut.reg_addr.value = address
        self.address = address

    async def _settle(self):
        dut = self.dut
        await ReadOnly()
        expected = self.reference.outputs()
        expected["reg_rdata"] = self.reference.read(self.address)
        device = {}
        for name in COMPARED:
            value = getattr(dut, name).value
            try:
                device[name] = int(value)
            except ValueError:
                device[name] = None
            if device[name] != expected[name]:
                self.mismatches += 1
                if name not in self.mismatched and len(self.mismatch_log) < MISMATCHES_LOGGED:
                    self.mismatched.add(name)
                    self.mismatch_log.append(f"{self.now_ps} ps, {name}: device {value}, reference {expected[name]}"
                                             f" (sequencer {control.STATE_NAMES[self.reference.state]},"
                                             f" address {self.address})")
        self.registers[self.address] = device["reg_rdata"]
        if device["lock"] and not self.device.get("lock"):
            self.lock_cycles.append(self.cycles)
        self.device = {name: (device[name] if device[name] is not None else 0) for name in COMPARED}

    # running a case

    def write(self, address, data):
        self.writes.append((address, data))

    async def reset_pulse(self, cycles=2):
        """rst_n low from one ref_clk fall to the fall cycles later; returns the outputs seen in reset."""
        falls = []

        def pulse(bench):
            falls.append(bench.cycles)
            if len(falls) == 1:
                bench.set_reset(0)
            elif len(falls) == cycles + 1:
                bench.set_reset(1)
                bench.hooks.remove(pulse)

        self.hooks.append(pulse)
        seen = None
        while pulse in self.hooks:
            await self.step()
            if falls and seen is None:
                seen = dict(self.device)
        return seen

    async def run_cycles(self, cycles):
        stop = self.cycles + cycles
        while self.cycles < stop:
            await self.step()

    async def until(self, condition, cycles, what):
        """Runs until condition(self) holds; a check named what fails if it takes over cycles."""
        stop = self.cycles + cycles
        while not condition(self):
            if self.cycles >= stop:
                self.check(what, False, f"not within {cycles} reference cycles, sequencer in "
                           f"{control.STATE_NAMES[self.reference.state]}")
                return False
            await self.step()
        return True

    async def until_locked(self, cycles=2200):
        count = len(self.lock_cycles)
        return await self.until(lambda bench: len(bench.lock_cycles) > count, cycles, "lock asserted")

    def status(self, bit, width=1):
        value = self.registers.get(control.STATUS)
        return None if value is None else (value >> bit) & ((1 << width) - 1)

    def gain(self):
        value = self.registers.get(control.GAIN)
        return None if value is None else value / 256

    def check(self, name, passed, detail=""):
        self.checks.append((name, bool(passed), detail))

    def finish(self):
        """Adds the edge-by-edge comparison as a check, appends the case to the summary and fails the test on any miss."""
        detail = f"{self.mismatches} mismatching signal values" + (": " + "; ".join(self.mismatch_log)
                                                                   if self.mismatch_log else "")
        self.checks.insert(0, ("every edge equal to the reference", self.mismatches == 0, detail))
        self.summary.parent.mkdir(parents=True, exist_ok=True)
        record = {"case": self.name, "cycles": self.cycles,
                  "checks": [{"name": name, "passed": passed, "detail": detail} for name, passed, detail in self.checks]}
        with self.summary.open("a") as handle:
            handle.write(json.dumps(record) + "\n")
        failed = [f"{name} ({detail})" for name, passed, detail in self.checks if not passed]
        assert not failed, f"{self.name}: " + "; ".join(failed)

    # measurements on the plant

    def output_frequency(self, edges=200):
        counts = self.plant.div_counts[-edges - 1:]
        times = self.plant.div_times[-edges - 1:]
        return (counts[-1] - counts[0]) / (times[-1] - times[0])

    def detector_mean(self, cycles=200):
        errors = self.plant.detector_errors[-cycles:]
        return sum(errors) / len(errors)
