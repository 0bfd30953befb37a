# Ring: the pfet bypass barely conducted at ss, -40 C and 1.71 V

The gate filter's power-up bypass was first a single lvt pfet (2 um by 0.5 um) with its body on vdd. At the corners it brought MPFIX's current within 0.1 % some 3.5 to 6 us into a 1 us ramp. At the crossing of ss, -40 C and 1.71 V (start-up deck with `--temp -40 --vdd 1.71`, schematic) pg sits at 0.73 V, so the pfet's gate-source voltage was 0.73 V against a threshold raised by 1 V of body bias. The gate had not followed pg when the bypass opened at 20 us, and the current was still 20 % low at 40 us, with 110 us to go.

The bypass is now a transmission gate. An lvt nfet, driven from a second inverter at full vdd, conducts best exactly where the pfet is weakest. Both halves are 1 um by 0.5 um, which halves the charge they leave on the gate when they open. The current is now within 0.1 % 3.1 to 6.1 us into a 1 us ramp at the three corners and both crossings.
