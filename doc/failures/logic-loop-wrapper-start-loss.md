# Logic: the loop bench's forced start read as a loss of lock

The loop bench starts rawtide_ctrl in LOCKED by forcing its registers through a reset pulse (benches/behavioural/loop_logic.sv), with D and D_lock at 0. After the release D climbs to the edge count's synchronizer latency, 3 counts in a run of the wrapper in Icarus with divider edges 1.3 ns after the reference's (a short testbench outside the project, 2026-12-21), so at the third reference edge D is 2 from D_lock and the lock detector flags a loss. Until now that only dropped the lock flag, which no loop row reads. With a loss in lock now starting the search again, the same start set hold and cleared pump_enable 3 cycles into the run, and the loop would have opened.

The wrapper now lets D_lock follow D (a continuous force) until 8 reference edges after it turns the pump on, past the synchronizer's latency and the lead-in's single reference edge, and then releases it, so D_lock holds the steady D that a real lock would have recorded. In the same testbench the sequencer then stays in LOCKED with lock set for 400 cycles. The loop bench itself has not been run on this change: its settling and transistor runs will show whether anything later in its lead-in moves D, because a search that starts again clears pump_enable and the bench's check of a single rise of pump_enable, and its frequency rows, then fail.
