# Pump: the finger-by-finger extraction tripled the pump bench's time

Magic extracts every finger of a device as a device of its own, so the drawn pump came out with 262 transistors where the schematic has 116 (the sink alone has 26 fingers). On that netlist the pump bench took 160 CPU-s at tt against 58 s on the schematic, and the ten-sample mismatch run would have taken about 27 CPU-minutes instead of 10.

The benches now simulate the project's own extraction (layout/cp_extract.py). It runs Magic's flat extraction with every coupling capacitor, as signoff's does, and merges each set of parallel fingers into one device with the summed width, the finger count as nf and the summed junction areas and perimeters. That is the form the schematic uses, so the kit's mismatch model, which scales with the whole area, draws for the whole device as it does on the schematic. signoff's lvs and pex accept the netlist (the lvs match and at least half of Magic's capacitance). The pump bench takes about 70 CPU-s at tt on it (pump bench, extracted, 2026-12-21). Note that dropping the coupling capacitors under 0.1 fF (316 of 732, 6.5 fF in all) saved only 3 % more, so they stay.
