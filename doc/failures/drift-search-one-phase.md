# Drift bench: the search's counts were taken at one divider phase

The bench counted whole divider periods in each window (floor of the ideal count). The logic counts the divider's edges between two samples of a synchronized counter, so a window of x periods reads floor(x) or one more, depending on where the divider's edges fall. The floor alone favours the faster band of a pair near the point where the search changes band. That is the worst choice for the low end of the range, but it hid the slower band, and so the worst high-end case, at the same words.

The bench now takes both counts wherever a window can give either, in the binary steps and in the final comparison, and judges every band the search can keep for a word.
