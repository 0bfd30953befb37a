# Refspur: the pump's charge a cycle came from ngspice's charge tolerance

The bench finds the detector offset at which the pump's net charge a cycle is zero, and that charge is only about 1 % of each pulse's charge. With the default options the pump and detector (vctrl held at 0.80 V, tt, schematic, aligned inputs) gave +0.49 fC a cycle at a 100 ps step, with two cycles in twenty at -1.75 fC, and -0.82 fC at a 20 ps step. Runs at reltol 1e-4 with a 10 ps step and at 1e-5 with a 20 ps step gave -1.37 and -1.35 fC, steady from cycle to cycle. The zero-charge offset therefore moved from -5 ps to about +12 ps with the simulator's settings alone.

The cause is chgtol, whose default of 10 fC is the absolute charge error that ngspice's step control accepts on every capacitor. The bench's decks now set chgtol = 1e-17 and keep the default reltol. With the filter in place, at a 20 ps step this agrees with a run at a 2 ps step within 0.01 fC a cycle, and a 100 ps step moves it by 0.02 fC more. It takes half the CPU time of the same chgtol at reltol 1e-4.

The model bench's pump run (benches/model_pump.sp) still runs at the default chgtol with a 100 ps step, so the model's static error at tt (-5.0 ps) carries the same error. The 13 to 17 ps between the settling run's static error and the model's, in the closed loop notes, is of the same size.
