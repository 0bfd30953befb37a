# Pump layout: long channel tracks stalled the reset delay chain

The first layout gave every net its own track in each channel it used and ran all spines in a band at the cell's left edge. It passed DRC and LVS, but every track reached across its whole row to that band, so the comparator's small nets carried 100 to 180 fF of wiring (delay1 and delay2 161 fF each, against about 17 fF of gate load in the schematic). The reset chain's inverters (L = 1.5 um, W = 0.42 and 0.84 um) then needed over 10 ns to swing, reset never fell during the low half of ref_clk, the sensing node stayed tied to dummy, and the comparator decided the same way every cycle. The trim fell from 0.92 V to 0.58 V over the run and never settled (pump bench, tt, extracted).

The script now shares a track height between nets whose spans along the channel leave a gap, puts each spine near the middle of its own net's terminals, and places the comparator's n and p devices side by side in one row, so an inverter's output and the next stage's gates meet within a few micrometres. delay1 and delay2 came down to about 10 fF.
