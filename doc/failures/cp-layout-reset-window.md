# Pump layout: a late reset shortened the sensing window

With the comparator in its own row, the reset delay chain first sat at the far end of the row from the replica's reset switches (XMRN, XMRP), so reset and reset_b ran about 150 um and carried 27 and 33 fF. Reset then rose 4 ns after ref_clk and fell 4.6 ns after its falling edge, where the schematic gives 1.7 and 2.3 ns. The sensing window shrank from 7.7 to 5.4 ns, and the trim balanced with the sensing node 32 mV above dummy at the decision. The trimmed mismatch at vctrl = 0.4 V was 2.14 %, against the specification's 2 % (pump bench, tt, extracted).

The clock buffers and the delay chain now open the comparator row, right beside the reset switches. reset and reset_b carry about 11 fF, and on that layout the sensing node sat about 7 mV above dummy at the decision and the trimmed mismatch at tt was 0.55 %. The rows changed again afterwards for the trim node, and the final figures are in "Charge pump layout", section Mismatch on the extraction.
