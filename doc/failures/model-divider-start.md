# Model bench: the divider starts high at ff_cold

The divider delay was read from the second div_out rise of a run as long as the ratio plus ten ring cycles. At tt and ss_hot the divider starts low and rises within four cycles, but at ff_cold it starts high, falls after 15 ns and rises only at 26 ns, so the run held one rise and the bench stopped.

The run now lasts one and a half ratios plus ten cycles, and the delay is read only from rises that follow a fall, whatever the start state.
