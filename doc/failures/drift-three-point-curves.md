# Drift bench: three-point curves put lock voltages too near the range ends

The held bands were measured at 0.4, 0.85 and 1.3 V and read linearly between them. The redesigned ring's gain is lower between 0.4 and 0.5 V than above, so a straight line from 0.4 to 0.85 V runs above the curve and reaches a word at a lower vtune than the ring does. Words that lock near 0.6 V were read about 20 mV low (0.575 V against 0.596 V for the worst case at tt).

The bench now measures every held band at 0.6 and 1.1 V, and adds 0.4 and 0.5 V, or 1.2 and 1.3 V, on the side of any band whose words come within 0.1 V of the least margin. The worst case is then always read between points 0.1 V apart.
