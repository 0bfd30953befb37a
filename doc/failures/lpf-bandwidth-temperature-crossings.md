# Loop filter: the bandwidth leaves the row at the temperature crossings

The retuned filter meets loop_bandwidth at the three locked corners (0.85 to 1.11 MHz), but the model bench run at the other temperature end within each process (`signoff sim signoff/rawtide.toml model --corner tt --at temp=-40,100`, `--corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=100`, 2026-12-21 at 18ec1ec, model from schematic decks) gave 0.698 MHz at ss and -40 C and 1.346 MHz at ff and 100 C, against the specification's 0.75 to 1.33 MHz. tt at -40 C gave 0.744 MHz, just under the row as well. The margin stays at 58.5 degrees or more in all four runs.

The cause is the pump's current, which still comes from the beta multiplier. Icp is 64.9 uA at ss and -40 C, 79.9 uA at tt and -40 C, 117.2 uA at tt and 100 C and 151.7 uA at ff and 100 C, a ratio of 2.34, while the ring's gain as a share of frequency stays within about 7 %. The filter's R1 moves the other way by only 1.22, so the bandwidth spreads by 1.93 against the row's window of 1.77. No choice of filter values can meet both ends, and the present values sit near the geometric centre (the low end misses by 7 % and the high end by 1 %).

The fix lies outside the filter: a pump current referred to a source that does not follow mobility with temperature, or the plan's fallback, a pump current code set from the corner. Until then the case stays listed with the crossings.
