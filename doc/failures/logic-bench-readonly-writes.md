# Logic bench: inputs written in the ReadOnly phase

Each plant event is taken to the nearest picosecond, and after every event the bench waits in cocotb's ReadOnly phase to read the device's outputs. Two events that rounded into the same picosecond (a div_clk fall and a ref_clk rise, for example) left no Timer between them, so the second event's clock write came while still in ReadOnly, and cocotb stopped the case with "Attempting settings a value during the ReadOnly phase". Three cases crashed this way, and a reset asserted from the case's own code between two events did the same.

Every event now goes at least one picosecond after the one before, in the plant's order, and the reference is clocked in the same order, so the device and the reference still see one sequence of edges. Resets are asserted and released from a hook at a ref_clk fall, where writes are allowed.
