rawtide-synth model bench: noise of the reference path and divider, frozen where each node crosses mid-supply

.include $ROOT/spice/divider.spice

vsup vdd 0 {vdd}

* the blocks as the core connects them; the holds below cut them apart
xrefbuf ref_in ref_buf ref_clk vdd 0 refbuf
xdtc ref_buf code0 code1 code2 code3 code4 code5 code6 coarse0 coarse1 ref_dtc vdd 0 dtc
xpfd ref_dtc div_out up upb dn dnb vdd 0 pfd
xdivider vco_out p0 p1 p2 p3 div_out vdd 0 divider
cload_ref_clk ref_clk 0 30f
cload_up up 0 5f
cload_upb upb 0 5f
cload_dn dn 0 5f
cload_dnb dnb 0 5f

* DTC code 64 at the coarse setting the bench sets, and ratio 18, from kit buffers
vcode_high code_high 0 {vdd}
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 code4 0 1k
rcode5 code5 0 1k
rcode6 code6 code_high 1k
rcoarse0 coarse0 coarse0_level 1k
rcoarse1 coarse1 coarse1_level 1k
vcoarse0 coarse0_level 0 {vdd*dtc_coarse0}
vcoarse1 coarse1_level 0 {vdd*dtc_coarse1}
rp0 p0 0 1k
rp1 p1 code_high 1k
rp2 p2 0 1k
rp3 p3 0 1k

* holds on every node of the edge paths
vh_ref_in ref_in 0 dc 0 ac 1
vh_ref_in_b xrefbuf.ref_in_b 0 dc 0
vh_buffer1 xrefbuf.buffer1 0 dc 0
vh_buffer2 xrefbuf.buffer2 0 dc 0
vh_ref_buf ref_buf 0 dc 0
vh_dtc_ref_b xdtc.ref_b 0 dc 0
vh_ramp xdtc.ramp 0 dc 0
vh_sharp1 xdtc.sharp1 0 dc 0
vh_sharp2 xdtc.sharp2 0 dc 0
vh_sharp3 xdtc.sharp3 0 dc 0
vh_ref_dtc ref_dtc 0 dc 0
vh_pfd_ref_b xpfd.ref_b 0 dc 0
vh_ref_set xpfd.ref_set 0 dc 0
vh_up_n xpfd.up_n 0 dc 0
vh_up_i xpfd.up_i 0 dc 0
vh_up_mid xpfd.up_mid 0 dc 0
vh_up up 0 dc 0
vh_vco_out vco_out 0 dc 0
vh_rx xdivider.rx 0 dc 0
vh_q1 xdivider.q1 0 dc 0
vh_ry xdivider.ry 0 dc 0
vh_rz xdivider.rz 0 dc 0
vh_rzb xdivider.rzb 0 dc 0
vh_div_out div_out 0 dc 0

* sense: the current into the one hold whose gain the bench sets to 1
hs_ref_in sense_0 0 vh_ref_in 0
hs_ref_in_b sense_1 sense_0 vh_ref_in_b 0
hs_buffer1 sense_2 sense_1 vh_buffer1 0
hs_buffer2 sense_3 sense_2 vh_buffer2 0
hs_ref_buf sense_4 sense_3 vh_ref_buf 0
hs_dtc_ref_b sense_5 sense_4 vh_dtc_ref_b 0
hs_ramp sense_6 sense_5 vh_ramp 0
hs_sharp1 sense_7 sense_6 vh_sharp1 0
hs_sharp2 sense_8 sense_7 vh_sharp2 0
hs_sharp3 sense_9 sense_8 vh_sharp3 0
hs_ref_dtc sense_10 sense_9 vh_ref_dtc 0
hs_pfd_ref_b sense_11 sense_10 vh_pfd_ref_b 0
hs_ref_set sense_12 sense_11 vh_ref_set 0
hs_up_n sense_13 sense_12 vh_up_n 0
hs_up_i sense_14 sense_13 vh_up_i 0
hs_up_mid sense_15 sense_14 vh_up_mid 0
hs_up sense_16 sense_15 vh_up 0
hs_vco_out sense_17 sense_16 vh_vco_out 0
hs_rx sense_rx sense_17 vh_rx 0
hs_q1 sense_18 sense_rx vh_q1 0
hs_ry sense_19 sense_18 vh_ry 0
hs_rz sense_20 sense_19 vh_rz 0
hs_rzb sense_21 sense_20 vh_rzb 0
hs_div_out sense sense_21 vh_div_out 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise

* The bench composes, for each of edge_count points, the level of every hold (edge_NAME)
* and the gain of its sense (gain_NAME). No KLU here, because it breaks the noise analysis.
let index = 0
while index < edge_count
  alter vh_ref_in dc = edge_ref_in[index]
  alter vh_ref_in_b dc = edge_ref_in_b[index]
  alter vh_buffer1 dc = edge_buffer1[index]
  alter vh_buffer2 dc = edge_buffer2[index]
  alter vh_ref_buf dc = edge_ref_buf[index]
  alter vh_dtc_ref_b dc = edge_dtc_ref_b[index]
  alter vh_ramp dc = edge_ramp[index]
  alter vh_sharp1 dc = edge_sharp1[index]
  alter vh_sharp2 dc = edge_sharp2[index]
  alter vh_sharp3 dc = edge_sharp3[index]
  alter vh_ref_dtc dc = edge_ref_dtc[index]
  alter vh_pfd_ref_b dc = edge_pfd_ref_b[index]
  alter vh_ref_set dc = edge_ref_set[index]
  alter vh_up_n dc = edge_up_n[index]
  alter vh_up_i dc = edge_up_i[index]
  alter vh_up_mid dc = edge_up_mid[index]
  alter vh_up dc = edge_up[index]
  alter vh_vco_out dc = edge_vco_out[index]
  alter vh_rx dc = edge_rx[index]
  alter vh_q1 dc = edge_q1[index]
  alter vh_ry dc = edge_ry[index]
  alter vh_rz dc = edge_rz[index]
  alter vh_rzb dc = edge_rzb[index]
  alter vh_div_out dc = edge_div_out[index]
  alter hs_ref_in gain = gain_ref_in[index]
  alter hs_ref_in_b gain = gain_ref_in_b[index]
  alter hs_buffer1 gain = gain_buffer1[index]
  alter hs_buffer2 gain = gain_buffer2[index]
  alter hs_ref_buf gain = gain_ref_buf[index]
  alter hs_dtc_ref_b gain = gain_dtc_ref_b[index]
  alter hs_ramp gain = gain_ramp[index]
  alter hs_sharp1 gain = gain_sharp1[index]
  alter hs_sharp2 gain = gain_sharp2[index]
  alter hs_sharp3 gain = gain_sharp3[index]
  alter hs_ref_dtc gain = gain_ref_dtc[index]
  alter hs_pfd_ref_b gain = gain_pfd_ref_b[index]
  alter hs_ref_set gain = gain_ref_set[index]
  alter hs_up_n gain = gain_up_n[index]
  alter hs_up_i gain = gain_up_i[index]
  alter hs_up_mid gain = gain_up_mid[index]
  alter hs_up gain = gain_up[index]
  alter hs_vco_out gain = gain_vco_out[index]
  alter hs_rx gain = gain_rx[index]
  alter hs_q1 gain = gain_q1[index]
  alter hs_ry gain = gain_ry[index]
  alter hs_rz gain = gain_rz[index]
  alter hs_rzb gain = gain_rzb[index]
  alter hs_div_out gain = gain_div_out[index]
  set tag = "$&index"
  op
  let sense_current = v(sense)
  echo "hold_current_{$tag} = $&sense_current"
  destroy all
  noise v(sense) vh_ref_in dec 1 1e3 1e7 1
  setplot previous
  wrdata edge_noise_{$tag}.txt all
  destroy all
  let index = index + 1
end
.endc
.end
