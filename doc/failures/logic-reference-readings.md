# Logic: control reference and RTL read the design note differently

The first run of the logic bench against rtl/rawtide_ctrl.sv (2026-12-21, Icarus 13, the tt parameter set) met every case's own checks, yet the edge-by-edge comparison failed. lock_18_25 alone had 1640 mismatching values, the first of them the band during reset (8 in the RTL, 0 in the reference) and then G in CAL, and with those two settled eight of the 18 cases still differed. The reference and the RTL had been written at the same time from the Logic design note, and each had taken its own reading wherever the note was silent: the reset band, whether the both-signs gate counts the present update, when and how the settings bundle is launched, how long the calibration word runs, how MOVE counts, how a reference loss reaches STATUS, and what happens when the search ends at band 15.

The note now settles each of these points, and the reference and the RTL follow it. A case that only checks its outcome would not have shown any of them, because the plant locks either way. The bench also gained a register traffic case, whose random writes reach the overrides, cal_enable and reference stops outside lock, where the first cases never went.
