# Loop: the lead-in's reference edge came before the divider's first edge

The first transistor run with the in-run placement stopped with "measure lead_divider: out of interval". Its lead-in reference edge came at 22 ns, as the earlier probe's had, but div_out starts high, falls at 13.5 ns and first rises at 24.5 ns at tt, so there was no divider edge before the reference edge to set its DTC code, and the pair that the placement measured was not a pair of the locked loop.

The lead-in's reference edge now comes at 30 ns and the run stops at 52 ns, after the divider's next edge. The control block checks that the divider's first rising edge came at least 1 ns before the reference edge, and the bench fails with its own message if not.
