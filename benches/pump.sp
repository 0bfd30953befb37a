rawtide-synth charge pump: up-only and dn-only currents into a held vctrl, trimmed and untrimmed

* KLU halves the run time of this deck against the default solver.
.option klu

* supply
vsup vdd 0 {vdd}

* bias
* An ideal 10 uA sink stands in for the bias cell, which keeps this run short and free of its start-up.
ibias ibias 0 10u

* reference clock, rising at 5 ns + k 20 ns, 50 ps edges behind 1 kOhm
vref ref_src 0 pulse(0 {vdd} 4.95n 50p 50p 9.95n 20n)
rref ref_src ref_clk 1k

* detector outputs, 1 kOhm each like the detector's drivers
* Ten cycles before each hold carry lock-like pulses (up and dn together, 300 ps, 2 ns after
* the edge). Holds start 2 ns after an edge and last six cycles.
vpulse pulse_src 0 pulse(0 {vdd} 6.95n 50p 50p 300p 20n)
vlock lock_en 0 pwl(0.0n 0 6.0n 0 6.1n {vdd} 166.0n {vdd} 166.1n 0 406.0n 0 406.1n {vdd} 506.0n {vdd}
+ 506.1n 0 746.0n 0 746.1n {vdd} 846.0n {vdd} 846.1n 0 1086.0n 0 1086.1n {vdd} 1186.0n {vdd} 1186.1n 0
+ 3626.0n 0 3626.1n {vdd} 3826.0n {vdd} 3826.1n 0 5766.0n 0 5766.1n {vdd} 5966.0n {vdd} 5966.1n 0 7006.0n 0
+ 7006.1n {vdd} 7206.0n {vdd} 7206.1n 0 8946.0n 0 8946.1n {vdd} 9146.0n {vdd} 9146.1n 0)
vholdup hold_up 0 pwl(0.0n 0 167.0n 0 167.1n {vdd} 287.0n {vdd} 287.1n 0 507.0n 0 507.1n {vdd} 627.0n {vdd}
+ 627.1n 0 847.0n 0 847.1n {vdd} 967.0n {vdd} 967.1n 0 1187.0n 0 1187.1n {vdd} 1307.0n {vdd} 1307.1n 0
+ 3827.0n 0 3827.1n {vdd} 3947.0n {vdd} 3947.1n 0 5967.0n 0 5967.1n {vdd} 6087.0n {vdd} 6087.1n 0 7207.0n 0
+ 7207.1n {vdd} 7327.0n {vdd} 7327.1n 0 9147.0n 0 9147.1n {vdd} 9267.0n {vdd} 9267.1n 0)
vholddn hold_dn 0 pwl(0.0n 0 287.0n 0 287.1n {vdd} 407.0n {vdd} 407.1n 0 627.0n 0 627.1n {vdd} 747.0n {vdd}
+ 747.1n 0 967.0n 0 967.1n {vdd} 1087.0n {vdd} 1087.1n 0 1307.0n 0 1307.1n {vdd} 1427.0n {vdd} 1427.1n 0
+ 3947.0n 0 3947.1n {vdd} 4067.0n {vdd} 4067.1n 0 6087.0n 0 6087.1n {vdd} 6207.0n {vdd} 6207.1n 0 7327.0n 0
+ 7327.1n {vdd} 7447.0n {vdd} 7447.1n 0 9267.0n 0 9267.1n {vdd} 9387.0n {vdd} 9387.1n 0)
bup up_src 0 v=max(min(v(pulse_src), v(lock_en)), v(hold_up))
bupb upb_src 0 v={vdd} - max(min(v(pulse_src), v(lock_en)), v(hold_up))
bdn dn_src 0 v=max(min(v(pulse_src), v(lock_en)), v(hold_dn))
bdnb dnb_src 0 v={vdd} - max(min(v(pulse_src), v(lock_en)), v(hold_dn))
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
venable enable_src 0 {vdd}
renable enable_src pump_enable 1k

* held control voltage: 0.4, 0.7, 1.0 and 1.3 V untrimmed, then the same trimmed
* The trim runs 120, 95, 50 and 85 cycles before the trimmed holds. The first run starts from
* mid-scale, from where the trim took up to 73 cycles to settle in the mismatch run on the
* extraction. The others cover its travel between the points at ss_hot with about 15 % to spare.
vvctrl vctrl 0 pwl(0.0n 0.4 409.0n 0.4 411.0n 0.7 749.0n 0.7 751.0n 1.0 1089.0n 1.0 1091.0n 1.3 1429.0n 1.3
+ 1431.0n 0.4 4069.0n 0.4 4071.0n 0.7 6209.0n 0.7 6211.0n 1.0 7449.0n 1.0 7451.0n 1.3)

* untrimmed part
* The trim node is held at mid-scale, the gate voltage of a trim copy at 12.5 uA, until the
* switch opens; the loop then starts from there.
itrimref 0 trim_ref 12.5u
xtrimref trim_ref trim_ref 0 0 sky130_fd_pr__nfet_01v8 W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
etrim trim_force 0 trim_ref 0 1
strim trim_force xcp.trim hold_trim 0 trim_switch
.model trim_switch sw vt=0.9 vh=0.1 ron=1 roff=1e12
vhold hold_trim 0 pwl(0.0n {vdd} 1437.0n {vdd} 1437.1n 0)

xcp up upb dn dnb ref_clk pump_enable ibias vctrl vdd 0 cp

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 100p 9.388u 0 2n
let i_vctrl = i(vvctrl)
let i_supply = i(vsup)
let supply = v(vdd)
let trim = v(xcp.trim)
let clock = v(ref_clk)
let control = v(vctrl)
let up_wave = v(up)
let dn_wave = v(dn)
let held = v(hold_trim)
wrdata pump_tran.txt i_vctrl i_supply supply trim clock control up_wave dn_wave held
.endc
.end
