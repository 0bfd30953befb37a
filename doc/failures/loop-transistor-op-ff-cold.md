# Loop: the transistor run found no operating point at ff_cold

With the ring's gate filter in (4 MOhm and 28 pF on MPFIX's gate, with its power-up bypass), the loop bench's transistor run at ff_cold spent 15 CPU-minutes in ngspice's transient operating point after gmin and source stepping had failed, and was stopped (`signoff sim signoff/rawtide.toml loop --corner ff_cold`, schematic, 2026-12-21, at 0570c3b). The settling run, with the ring as a stand-in, was not affected, and tt and ss_hot found their points.

The deck held the detector's outputs up_n and dn_n at vdd by .ic, together with vctrl, vtune, the filter's zero node and the pump's trim node. On a copy of the deck, a plain op converged in 20 CPU seconds, and the transient's operating point converged as soon as the detector's two .ic lines were dropped or made .nodeset, while dropping the trim's .ic did not help. With the hint alone the detector still starts idle, with up_n and dn_n at 1.89 V. The bench now gives the detector's state as a .nodeset, and keeps .ic for the loop's voltages.
