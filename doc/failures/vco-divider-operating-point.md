# Ring: the divider bench found no operating point at ff_cold

With the redesigned ring the divider bench at ff_cold, which holds vtune at vdd, starts ring1 low by .ic and counts with an XSPICE sequencer, spent its run in ngspice's transient operating-point search after gmin and source stepping had failed. At vtune = vdd the ring's V-to-I is far above its range, and the operating point was only just found at vtune = 1.3 V (by true gmin stepping). Copies of the deck without the .ic or without the sequencer found it at once, and copies without the reference's start-up device or with a smaller filter resistor on MPFIX's gate found it too.

The filter resistor is now 3.6 kOhm instead of 12 kOhm (pole near 11 MHz, still far below the ring's kickback), and the deck as it is finds its operating point by dynamic gmin stepping. The ring's frequency from the operating point stays within 0.02 % from 10 ns to 60 ns at tt and ff_cold. With vtune held at vdd and no .ic the ring ran at 1.78 GHz at ff_cold, only 3.5 % above its frequency at 1.3 V (1.72 GHz), because the V-to-I saturates, and the divider counted without error at both.
