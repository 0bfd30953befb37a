# Refspur: a search step under a picosecond gave the pump a slope of 13 uA

The search takes the charge a cycle at zero offset, steps the divider by that charge over the plan's 100 uA, and puts a line through the two points. At ff_cold the charge at zero offset was -0.03 fC, so the step was 0.36 ps, while single cycles scatter by up to 0.1 fC with the trim's dither. The line's slope came out at 13 uA instead of about 95 uA, and the lock run landed 16.6 ps from zero charge, which the bench's lock test caught.

The second point now lies at least 10 ps from the first. At ff_cold it gave a slope of 98.9 uA and a lock window 0.59 ps from zero charge.
