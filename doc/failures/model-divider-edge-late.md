# Model: divider edges taken at the next event

The first plant found the ring's crossing inside an interval between two scheduled events, scheduled the divider edge 330 ps after it, and then carried on to the end of the interval. When that end (often the ref_dtc edge or the bbpd's sampling instant) came after the new divider edge, the edge was handled late, at the end of the interval. Each divider period was therefore stretched onto the next reference-side event, and the loop at 912.5 MHz showed detector errors of exactly 0.00 and -0.98 ps (the bbtrim step) instead of the code rounding's 12 ps peak to peak. The tell was an error that followed the bbpd's sampling instant to the femtosecond.

The plant now stops at a crossing and chooses the next event again, so a divider edge is handled at its own time. The divider-period and detector-charge tests catch the old behaviour.
