# Model bench: the bbpd's offset with mismatch left its search window

The model bench bisected the bbpd's offset over +-20 ps for each of its three mismatch seeds. With the bbpd that now carries its delay trim, seed 1 gave -16.8 ps at tt and fell outside the window at ss_hot, so the search ended at its edge and the bench stopped before the model ran. The schematic alone, without mismatch, shows -0.2 ps, which is why the window had looked wide enough.

The search now spans +-40 ps in eight halvings, which leaves the offset within 0.16 ps. At ss_hot seed 1 gives -24.7 ps, still well inside the trim's reach. The runs are read on the comparator's latch 4 ns after ref_dtc instead of on bb_early after the retiming flop. Both switch between the same two points of div_out, and the shorter run keeps the three seeds within the bench's CPU time.
