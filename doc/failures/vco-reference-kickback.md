# Ring: kickback from vring made the reference loop wander

With the fixed share's 352 um copy on the reference gate (pg) directly, the ring's ripple on vring coupled through the copy's gate-drain capacitance into pg. The reference loop answered slowly, and over 60 ns the frequency of band 8 at 0.85 V wandered between 0.904 and 0.906 GHz at tt, with pg moving by 0.4 mV in step. That is 0.2 %, as large as the error the loop bench allows between the osc table and its own ring.

The copy's gate is now fed through a res_high_po with 4 pF of MIM to vdd. With 49 kOhm (a pole near 0.8 MHz) the same run stayed within 0.02 % from 8 ns on, but the gate then took 1.5 us to settle after a supply ramp, and with 12 kOhm the divider bench lost its operating point (see that note). The resistor is now 3.6 kOhm, a pole near 11 MHz, and the run still stays within 0.02 % from 10 ns on at tt and ff_cold. The DC operating point is unchanged, since no current flows in the resistor.
