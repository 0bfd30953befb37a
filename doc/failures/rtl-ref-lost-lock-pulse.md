# Logic: lock pin pulsed high when the reference returned

In the first rawtide_ctrl, the lock pin went high again for one ref_clk cycle after a 1 us stop of the reference while locked (directed test, scenario ref_lost, Icarus). The pin is the ref_clk domain's lock AND NOT ref_lost. ref_lost was cleared in the div_clk domain at the first change of the synchronized reference toggle, two or three div_clk edges after the reference restarted, while the ref_clk domain kept its lock register until the loss rules acted on the jump in D a cycle later. For that cycle both terms let lock through, although the loop had lost its phase.

Two changes removed the pulse. ref_lost now stays set until the synchronized toggle has changed 8 times, about 160 ns, and the ref_clk domain clears its lock (and sets loss_of_lock) as soon as it sees the loss toggle, which takes three ref_clk edges. The scenario now checks that lock stays low from the stop to the end of the run.
