# Ring: the osc bench over its CPU budget

The first osc bench for the redesigned ring took 5.2 CPU-minutes at tt, against a budget of 4. It makes 84 runs (five points in each of 16 bands, two more gain points and two supply points), each of about 850 time points, and every time point costs about 4 ms because all of the about 235 devices of the ring and its loads are evaluated at each step. The band decoder and the 45 band switches, static during a run, are 60 % of them. A leaner decoder would have saved 8 of its 98 devices.

The runs were shortened instead: 3.5 ns of settling (within 0.06 % of the settled frequency, checked over 40 ns), five periods measured, a step of a fiftieth of each point's own period, and each band's first point sized from the band below. The bench now takes 2.2 CPU-minutes at tt and ss_hot and 2.6 at ff_cold, where the ring is fastest (final runs of 2026-12-21 on a shared machine; an earlier run of the same deck that day took 1.7, 1.7 and 2.2).
