# DTC bench: the coarse search moved the coarse pins during a ramp

The coarse pins are not latched. The dtc deck's search moved them 4 ns after a reference edge, like the code pins, and with the longer ranges of the resistor DTC the code 127 edge before each move was still ramping then. Its delay, and with it the span read for that setting, came out 7 ps short at coarse 2 (tt).

The search now moves the coarse pins 14 ns after an edge, once the ramp has been reset. The loop bench takes its coarse setting from the same search.
