# Pump layout: shared rings on the arrays left the trim unsettled at ff_cold

We tried drawing the units of the source and sink arrays without rings of their own, 0.5 um apart inside one tap ring per array, so that the dummies would sit at the same spacing from the end units as the inner units sit from each other. DRC and LVS passed, and the cell shrank to 261 um by 150 um. In the pump bench the trimmed mismatch was 0.83 % at tt and 1.14 % at ss_hot, but at ff_cold the trim sawed between 906 and 912 mV in the first trimmed point, climbing by about 1.0 mV a cycle and falling by about 3.5 mV at once. That never came within three of its steps of its final level, so the bench gave no figure (signoff run signoff/cp.toml, extracted).

We did not find which change in the arrays moved it. The integrator's own wiring was the same in both layouts (charge_p 4.3 fF, charge_n 4.7 fF), and the schematic's mismatch sample 1 at tt misses the same rule, so the trim loop sits close to that rule at some points. We went back to units that keep the generator's own guard rings, where all three corners settle, and the arrays keep their A B B A order and end dummies.
