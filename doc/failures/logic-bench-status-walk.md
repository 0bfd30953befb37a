# Logic bench: a flag read before STATUS came round again

cycle_slip checks loss_of_lock and the sequencer's state in STATUS after each dropped edge. The bench walks reg_addr over five addresses, one a cycle, and keeps the last value read at each. Three cycles after the lock pin fell, the STATUS held by the bench could be the one read before the loss: at the second drop it showed lock set, loss_of_lock clear and state LOCKED, while the control reference and the device were already in SEARCH with the flag set (`python3 -m benches.logic --case cycle_slip`, 2026-12-21). The first drop passed only because STATUS happened to come round within the three cycles.

The case now waits one whole walk and a cycle (six cycles) before it reads a flag, after the loss and after the FREQ write that clears it.
