# Model: calibration ends far from the DTC's gain at ss_hot and ff_cold

The model bench's spur sweep, run at all three corners on the block runs of 2026-12-21, gave -30.6 dBc at tt but -8.1 dBc at ss_hot and -9.7 dBc at ff_cold. The worst words are the near-integer ones and their neighbours (16 + 3/4096, 17 + 61/4096, 19 + 4093/4096), where G is only corrected on an accumulator wrap once lock is asserted. Tracing the control reference with the bbpd's jitter set to zero shows the same at 17 + 61/4096:

| Corner | Coarse and G preset at calibration start | G when cal_done is set | G the DTC needs |
|---|---|---|---|
| ss_hot | 0, 127.0 | 113.6 | 92.2 |
| ff_cold | 3, 64.0, then moved to 2 at 83.0 | 103.4 | 136.0 at coarse 2, 111.9 at coarse 3 |

The coarse and gain tables hold the tt characterisation, so the presets land 35 (ss_hot) and 48 (ff_cold) codes from the gain that a slow or fast DTC needs, while one schedule of 64 updates of a quarter code and 128 of a sixteenth moves G by 24 codes at most. At ss_hot gear A moved G by only 6.5 codes while the offset loop was stepping bbtrim from 64 to 56 in the same updates, and gear B had moved G both ways by the end of the schedule, so cal_done was set with G still 21 codes high. At ff_cold the preset of 64.0 at coarse 3 clamps on the first update, so the coarse setting moves down to 2, which cannot reach the gain the period needs.

No fix is made here, because the calibration belongs to the logic (rawtide_ctrl and the model's control reference). frac_spur stayed on the pending list, with these figures and later ones, until 31af105 took it off with the row met at the three corners (Phase-domain model notes, Lock time and the spur sweep). The loop bench works around the slow G by taking its presets only once the model's G has settled (the note Loop: presets taken while the model's G was still moving).
