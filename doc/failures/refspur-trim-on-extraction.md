# Refspur: the drawn pump's trim was still travelling in the search runs

On the extraction the bench stopped at tt with the window out of lock: +2.1 ps of net charge against 1 ps. The trim starts each search run at the static balance that the model bench's pump balance gives (0.910 V), but the drawn pump's trim loop settles about 8 mV lower, and it travels there at about 1.6 mV a cycle. The search runs left out only their first cycle, so the two charges that the secant used were read while the trim was still moving, and the lock offset that came out was 2 ps off.

Each search run now leaves out its first five cycles. The window then held -0.65 ps and the spur came out at -90.5 dBc (refspur bench, tt, extracted, 2026-12-21), with the bench's CPU time about the same as before, because the search runs are short.
