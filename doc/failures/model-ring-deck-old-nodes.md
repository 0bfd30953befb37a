# Model bench: the ring decks probed nodes the redesigned ring no longer has

After the ring's redesign the model bench stopped in its first ring deck, `ngspice failed on .../ring/preset/run.sp: exit status -11` (a second try gave -6, with glibc's `corrupted size vs. prev_size` at the end of the log). The decks still injected probe currents into xvco.vbn and xvco.vbp and held those nodes in the frozen noise run, but the new vco cell feeds its ring through vring and has neither node. ngspice does not reject a hierarchical name that points at nothing. It made a new dangling node, the operating-point printout showed vdd at 0.85 V (the vtune level) in place of 1.8 V, and after a few alter and tran passes the heap was corrupt. A one-run copy of the deck exited 0 with the same wrong vdd, so a run that does not crash can still be wrong.

The ring decks now include benches/ring_fixture.spice, the osc bench's own fixture, in place of the model bench's private copy, and probe only the names that the ring's notes keep stable (ring1 to ring3 and vring). The probe current goes into vring, the frozen noise run holds vring at its running level, and the edges of the impulse-sensitivity run are taken at half of vring, which is the swing of the ring's nodes. The bench reads the stage and reference instances from the vco cell itself, so that a renamed instance fails with a message instead of leaving a category empty.
