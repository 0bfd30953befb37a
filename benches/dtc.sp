rawtide-synth DTC bench: reference buffer and DTC, every code at the corner's coarse setting

* The sharpener turns any error in the slow ramp into edge time, so the tolerances are
* tight. With them the delays of codes 0 to 31 lie within 0.4 ps (tt) and 0.7 ps (ss_hot)
* of a run with 5 ps steps, and their INL within 0.25 ps. Device bypass stays off: it gave
* the loop a wrong operating point at ff_cold.
.option klu reltol=2e-4 trtol=1
.param search=1 coarse0_set=0 coarse1_set=0

* supplies, one for each cell under test
vsup vdd 0 {vdd}
vsup_refbuf vdd_refbuf 0 {vdd}
vsup_dtc vdd_dtc 0 {vdd}

* reference from off the IP: 50 MHz, 500 ps edges behind 50 ohm
vref ref_source 0 pulse(0 {vdd} 1n 500p 500p 9.5n 20n)
rref ref_source ref_in 50

xrefbuf ref_in ref_buf ref_clk vdd_refbuf 0 refbuf
xdtc ref_buf code0 code1 code2 code3 code4 code5 code6 coarse0 coarse1 ref_dtc vdd_dtc 0 dtc

* detectors, the bbpd's trim at code 64
* The divider output is held low. Their load on ref_dtc hardly depends on their state,
* and their reset activity would double the run time.
rdiv div_out 0 1k
xpfd ref_dtc div_out up upb dn dnb vdd 0 pfd
xbbpd ref_dtc div_out ref_clk 0 0 0 0 0 0 vdd bb_early vdd 0 bbpd

* pump and logic inputs, estimates
cload_up up 0 5f
cload_upb upb 0 5f
cload_dn dn 0 5f
cload_dnb dnb 0 5f
cload_bb_early bb_early 0 3f
cload_clk_logic ref_clk 0 3f
cload_clk_pump ref_clk 0 30f

* wire estimates, as in the analog core
cw_ref_buf ref_buf 0 5f
cw_ref_dtc ref_dtc 0 8f
cw_ref_clk ref_clk 0 15f
cw_div_out div_out 0 8f

* code and coarse
* Each code pin is written 4 ns after a reference edge, so edge n runs with the code
* written after edge n - 1. The first run (search = 1) puts codes 0 and 127 on alternate
* edges and moves the coarse setting every two edges, from 0 at edge 2 to 3 at edge 8.
* The coarse pins are not latched, so they move 14 ns after an edge, once the ramp is reset. The
* second run (search = 0) holds the chosen setting and counts the code from 0 at edge 2
* to 127 at edge 129. Every pin's source is the sum of both patterns, one of them at
* zero amplitude, and 1 kOhm stands for the cell buffer's output.
vsearch_code search_code 0 pulse(0 {vdd*search} 5n 100p 100p 19.9n 40n)
vcount0 code0_source search_code pulse(0 {vdd*(1-search)} 45n 100p 100p 19.9n 40n)
vcount1 code1_source search_code pulse(0 {vdd*(1-search)} 65n 100p 100p 39.9n 80n)
vcount2 code2_source search_code pulse(0 {vdd*(1-search)} 105n 100p 100p 79.9n 160n)
vcount3 code3_source search_code pulse(0 {vdd*(1-search)} 185n 100p 100p 159.9n 320n)
vcount4 code4_source search_code pulse(0 {vdd*(1-search)} 345n 100p 100p 319.9n 640n)
vcount5 code5_source search_code pulse(0 {vdd*(1-search)} 665n 100p 100p 639.9n 1280n)
vcount6 code6_source search_code pulse(0 {vdd*(1-search)} 1305n 100p 100p 1279.9n 2560n)
vsearch_coarse0 search_coarse0 0 pulse(0 {vdd*search} 75n 100p 100p 39.9n 80n)
vsearch_coarse1 search_coarse1 0 pulse(0 {vdd*search} 115n 100p 100p 1u 2u)
vset_coarse0 coarse0_source search_coarse0 {vdd*(1-search)*coarse0_set}
vset_coarse1 coarse1_source search_coarse1 {vdd*(1-search)*coarse1_set}

rdrive_code0 code0_source code0 1k
rdrive_code1 code1_source code1 1k
rdrive_code2 code2_source code2 1k
rdrive_code3 code3_source code3 1k
rdrive_code4 code4_source code4 1k
rdrive_code5 code5_source code5 1k
rdrive_code6 code6_source code6 1k
rdrive_coarse0 coarse0_source coarse0 1k
rdrive_coarse1 coarse1_source coarse1 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(ref_in) v(ref_buf) v(ref_clk) v(ref_dtc) i(vsup_refbuf) i(vsup_dtc)

* coarse search
* A setting whose span lies in 1.35 to 1.6 ns wins, the one nearest 1.45 ns among
* several. Without one, the nearest to 1.45 ns wins.
tran 10p 190n 0 2n
let half = v(vdd)[0] / 2
set level = "$&half"
let chosen = -1
let best = 1
let setting = 0
while setting < 4
  let low_edge = 2 * setting + 3
  let high_edge = low_edge + 1
  set low_edge = "$&low_edge"
  set high_edge = "$&high_edge"
  meas tran low_delay trig v(ref_buf) val=$level rise=$low_edge targ v(ref_dtc) val=$level rise=$low_edge > /dev/null
  meas tran high_delay trig v(ref_buf) val=$level rise=$high_edge targ v(ref_dtc) val=$level rise=$high_edge > /dev/null
  let span = high_delay - low_delay
  echo coarse setting $&setting spans $&span s from $&low_delay s
  let inside = span >= 1.35e-9 & span <= 1.6e-9
  let distance = abs(span - 1.45e-9) - inside
  if distance < best
    let best = distance
    let chosen = setting
  end
  let setting = setting + 1
end
echo coarse = $&chosen

* code sweep
* The loop bench takes its coarse setting and gain from the search alone and sets
* coarse_only; the dtc bench itself always runs the sweep.
if $?coarse_only
  echo code sweep left out: coarse_only is set
else
  let bit0 = chosen % 2
  let bit1 = floor(chosen / 2)
  set bit0 = "$&bit0"
  set bit1 = "$&bit1"
  alterparam search=0
  alterparam coarse0_set=$bit0
  alterparam coarse1_set=$bit1
  reset
  tran 10p 2589n 0 2n
  wrdata dtc_wave.txt v(ref_in) v(ref_buf) v(ref_clk) v(ref_dtc) i(vsup_refbuf) i(vsup_dtc)
end
.endc

.end
