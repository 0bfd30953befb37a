* rawtide-synth ring fixture: the ring loaded and fed as in the analog core

* supply, the ring's own current through a meter
vsup vdd 0 {vdd}
vmeter_vco vdd vdd_vco 0

* vctrl from an ideal source, vtune behind the filter's R3 and C3 as in the core
vtune_source vctrl 0 0.85
xlpf vctrl vtune hold vpreset vdd 0 lpf
rhold hold 0 1k

* band code at the supply's levels through about 1 kOhm, like the kit buffers of the top
vselect0 select0 0 0
vselect1 select1 0 0
vselect2 select2 0 0
vselect3 select3 0 1
bband0 band0_drive 0 v=v(vdd)*v(select0)
bband1 band1_drive 0 v=v(vdd)*v(select1)
bband2 band2_drive 0 v=v(vdd)*v(select2)
bband3 band3_drive 0 v=v(vdd)*v(select3)
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rband2 band2_drive band2 1k
rband3 band3_drive band3 1k

xvco vtune band0 band1 band2 band3 ibias_vco 0 vco_out vdd_vco 0 vco

* bias cell, its pump output into a diode like the pump's input
xbias ibias_cp ibias_vco vpreset vdd 0 bias
xload_cp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wire estimates, as between the blocks of the core
cw_ibias_cp ibias_cp 0 10f
cw_ibias_vco ibias_vco 0 10f
cw_vpreset vpreset 0 10f
cw_vctrl vctrl 0 10f
cw_vtune vtune 0 10f
cw_vco_out vco_out 0 8f

* next stages: output buffer into the sampling load, first divider cell dividing by 2
xoutbuf vco_out clk_out vdd 0 outbuf
csample clk_out 0 200f
xdivider vco_out divider_mod divider_p divider_q divider_mod_out vdd 0 div23_tspc
rdivider_mod divider_mod 0 1k
rdivider_p divider_p 0 1k
* estimates: the second cell's clock and mod inputs
cdivider_q divider_q 0 6f
cdivider_mod_out divider_mod_out 0 3f

* start the ring from one node low
.ic v(xvco.ring1)=0
