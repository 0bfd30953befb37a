# Pump: the extraction's capacitor order made two builds of one layout simulate differently

Magic writes the extraction's 721 coupling capacitors in a different order at each run of `make layout`, with the same nets and values. layout/cp_extract.py copied them in that order, and ngspice's results moved with the order of the elements, in the third digit of the pump's charge a cycle. The refspur bench at ff_cold, whose search can keep band 2 or 3, then read band 2's lock window differently from one clean clone to the next at one commit (b483729): 46.3 and 46.9 uV of vtune drift over the window in two fresh worktrees, and 48.9 uV in the CI run, against the 48.1 to 48.7 uV that 10 ps of steady error would give. The CI run failed on it.

cp_extract.py now writes the capacitors sorted by their two nets and value and renumbers them, and a unit test gives it two orders of one extraction. Two fresh builds now write the same netlist and give the same refspur figures at ff_cold: band 2's drift is 14.7 uV against 49.5 uV and band 3's 38.8 against 51.5 uV (signoff sim, extracted pump, 2026-12-23).

The window check itself still spans 4 reference cycles, about one period of the trim's dither, so its drift figure moves with the dither's phase at the window: for band 2 it was 4.9 uV on the parent design e32d902 in a fresh worktree, and 46.3 to 48.9 uV in the runs above. That is left as it stands.
