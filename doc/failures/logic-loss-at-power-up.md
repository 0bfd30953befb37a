# Logic: loss of lock reported at power-up

When div_clk ran for more than 8 cycles before the reference started, the watchdog set ref_lost, and the ref_clk domain set the sticky loss_of_lock as soon as it left reset. STATUS then reported a loss of lock that never happened, and a driver that polls loss_of_lock after start-up would have restarted a PLL that was locking normally. The logic bench's late_reference case (div_clk 2 us ahead of the reference) read loss_of_lock = 1 after lock with the earlier rule.

A reference loss now sets loss_of_lock only when the ref_clk domain sees it in LOCKED with lock asserted, and anywhere else it only holds lock low. The directed test late_reference in Icarus and the bench case both check that loss_of_lock stays low through the lock that follows.
