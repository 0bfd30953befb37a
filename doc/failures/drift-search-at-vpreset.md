# Drift bench: the band search ran at 0.85 V instead of vpreset

The bench chose each word's band from the ring's frequencies at vtune = 0.85 V. The search holds vctrl at vpreset through the filter's preset switch, and the bias cell makes vpreset as a fixed share of the supply (0.4722 vdd), so it is 0.808 V at ss_hot's 1.71 V and 0.893 V at ff_cold's 1.89 V. A band chosen at 1.71 V therefore locks about 40 mV lower than a search at 0.85 V would place it, and that is the side where ss_hot has the least room.

The search deck now reads v(vpreset) from an operating point of the fixture and runs every band there. The voltage is printed with the band frequencies.
