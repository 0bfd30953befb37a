# Bang-bang detector: trim units tied through nfets gave uneven steps

The first trim array used nfet gate units with a ground switch and an nfet tie to ref_trim, as the DTC's MIM units have. An nfet cannot pass a level near vdd, so an off unit's channel side sat a threshold below ref_trim and still took part of the edge's charge, by an amount that depended on the corner. Steps ran from 0.16 to 0.93 ps at tt and reversed at ss and -40 C and at ff and 100 C (prototype deck, schematic).

Each unit's channel side is now driven by an inverter of its own size from the latched bit: vss when the bit is set, vdd when it is clear. An off unit then holds no channel at all, and the steps are even and monotonic at all five points tried.
