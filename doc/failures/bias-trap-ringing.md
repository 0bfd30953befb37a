# Bias: trap integration read the pump's current 2 % off at ss_hot

With the bandgap-type reference in the bias cell, the bias bench gave startup_us = 3.96 at ss_hot against the 2 us of its row (`signoff sim signoff/rawtide.toml bias --corner ss_hot`, schematic, on this branch before c9b0a7c). The pump's current alternated between 8.24 and 8.62 uA from one saved point to the next for the whole run, and jumped to 8.44 uA at the supply waveform's next corner. An operating point gives 8.438 uA, and the same deck with Gear integration settles to 8.438 uA within 0.34 us and stays there. Trap integration keeps a stiff node ringing from step to step after a fast edge, and the 100 ns step cap let it ring on the load diodes' gate nodes.

The bench now runs with Gear integration, which damps such a node. Its figures then matched the operating points at every corner.
