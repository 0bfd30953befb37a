# Pump layout: guard ring ties landed on drain columns

Each device's guard ring is tied to its rail by a contact and a metal1 stub at the ring's top left corner. The script found the ring's left edge as the local interconnect shape that reaches furthest left, but the ring's top edge reaches just as far, so the tie went to the middle of the top edge. On every device with a source or drain column at its centre the stub ran straight along that column, and the first extraction refused the cell with vctrl shorted to vdd and vss, besides 240 metal1 spacing errors from Magic.

The left edge is now taken only among the ring's vertical shapes and the top edge among its horizontal ones. DRC, LVS and extraction pass.
