# Bias: a mirror ratio drawn with unequal widths moved with temperature

To bring the pump's reference from the branch's 14 uA to 10 uA, the first cut drew the pump's copy of pg 5.7 um wide against the 8 um diode. The current times a res_high_po then fell by 5 % from -40 to 100 C at tt, where with equal copies it had held within 0.5 % (operating points of the cell over temperature, schematic, exploratory, at 4a089ac). The kit's models are binned by width, and 5.7 um and 8 um fall in different bins whose temperature terms differ.

Every copy of pg is now the 8 um by 2 um unit or a whole number of its fingers (vpreset's copy is 14 of them), and the nfet mirror under the pump's copy is 1:1. The reference's resistors were lengthened instead (R1 522 um, R2 59 um), so that the branch itself runs at 10 uA.
