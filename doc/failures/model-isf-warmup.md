# Model bench: the kicks began before the fed ring had settled at ss_hot

On the redesigned ring the impulse-sensitivity run at ss_hot left an edge-fit residual of 360 fs rms, against 48 to 56 fs at tt and ff_cold, and its ring stages gave 7.8 ps of jitter against 3.3 and 3.7 ps (model bench runs of 2026-12-21 at 1c561e1). The run starts the ring from its operating point and began its kicks six periods later. At ss_hot the fed ring was slower to settle: vring rose from 1.022 V at 2 ns to 1.042 V at 7 ns, and the periods just before the first kick were still about 1 ps long (1098.8 and 1098.1 ps against 1097.4 ps settled). The fit assumes one period for the whole run, so it took that drift for kick shifts.

The kicks now start after twelve periods. From the seventh period on, the mean of two periods at ss_hot stays within 0.02 % of its settled value. This adds about 7 ns to a run of some 50 ns. At 18ec1ec the residual is 44 fs at ss_hot and 53 and 48 fs at tt and ff_cold, and the stages give 4.5, 3.7 and 3.8 ps.
