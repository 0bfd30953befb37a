# Model: the near-integer spur at ss_hot follows vpreset

The figures in this note are those of the bias-cell branch (branch pump, up to 5829535), before it was merged at e32d902 with the logic's calibration changes. With vpreset taken from the bias cell's bandgap-type reference (0.844 V at ss_hot instead of 0.808 V), the model bench gave frac_spur = -24.0 dBc at ss_hot, set by 19 + 4093/4096 at 36.6 kHz, where the CI run of 8ee102e had -30.6 dBc (`signoff sim signoff/rawtide.toml model --corner ss_hot`, schematic decks with the extracted pump, on this branch with the new bias cell and the earlier filter). At 5829535 it is -22.7 dBc at the same word. The model's discrete path on the first run's own parameters, with vpreset alone set back to 0.808 V, gives -30.59 dBc at that word, and at 0.850 V -24.42 dBc. The other nine words move by up to 8 dB either way.

The word locks on band 15 and coarse 0 in both cases, and G at lock is 80.6 with vpreset at 0.808 V and 83.25 at 0.844 V, against the 78.43 that the DTC's step needs at the word (78.92 at its calibration word 19.874). G is 2.8 to 6 % off when lock is asserted, far more than the 0.6 % between the calibration word and the requested one, so this word's calibration has not converged when lock is asserted, and where it stops depends on how the loop acquires from vpreset.

No fix is made in the bias cell. The spur belongs to the near-integer calibration, and a vpreset chosen to suit one word's calibration would only move the problem. The fixed vpreset is kept because of band_hold, which has 88 mV at ss_hot in the CI run named below, against 5 mV in the CI run of 8ee102e with a vpreset that followed the supply (Reference path notes, Loop at the held lock points).

The fix is the logic's, and the merge at e32d902 brought it: G rescaled at a near-integer word's move with coarser first tracking steps, and a calibration schedule that balances the bbpd before gear B (failure note Logic: calibration stalled on an unbalanced bbpd). In the CI run of 2026-12-23 on 1895ce7 (model bench, schematic decks with the extracted pump), with vpreset at 0.844 V at ss_hot (as the refspur bench reads it in that run), the same word still sets frac_spur there but at -33.7 dBc (36.6 kHz), so the row is met with 3.7 dB of room. The row's figures at the three corners from that run are in the README's results table.
