rawtide-synth model bench: static pump currents at a set trim, and the pump's output noise

* supply and bias, the ring's input diode on the bias cell's other output
vsup vdd 0 {vdd}
xbias ibias_cp ibias_vco vpreset vdd 0 bias
xload_vco ibias_vco ibias_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* detector outputs and ref_clk as static levels behind 1 kOhm, like their drivers
vup_select up_select 0 1
vdn_select dn_select 0 1
bup up_src 0 v={vdd}*v(up_select)
bupb upb_src 0 v={vdd}*(1-v(up_select))
bdn dn_src 0 v={vdd}*v(dn_select)
bdnb dnb_src 0 v={vdd}*(1-v(dn_select))
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
vclk clk_src 0 {vdd}
rclk clk_src ref_clk 1k
venable enable_src 0 {vdd}
renable enable_src pump_enable 1k

xcp up upb dn dnb ref_clk pump_enable ibias_cp vctrl vdd 0 cp
vvctrl vctrl 0 0.85 ac 1
vtrim_force xcp.trim 0 0.9

* unit transresistance, so that the noise output reads the current into vctrl
hsense sense 0 vvctrl 1

* wire estimates, as between the blocks of the core
cw_ibias_cp ibias_cp 0 10f
cw_ibias_vco ibias_vco 0 10f
cw_vpreset vpreset 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise

* The bench composes pump_vctrl, pump_trim, pump_sweep and pump_noise in the const plot.
* No KLU here, because it breaks the noise analysis.
alter vvctrl dc = pump_vctrl[0]
let sweep = pump_sweep[0]

if sweep > 0
  * the trim level at which up and dn cancel into vctrl, both steered there
  dc vtrim_force 0.3 1.5 0.02
  meas dc trim_balance when i(vvctrl)=0
else
  * up alone, dn alone, neither, with the trim at the level the bench sets
  alter vtrim_force dc = pump_trim[0]
  alter vdn_select dc = 0
  op
  let i_up_only = i(vvctrl)
  let vpreset_level = v(vpreset)
  echo "i_up_only = $&i_up_only"
  echo "vpreset_level = $&vpreset_level"
  destroy all
  alter vup_select dc = 0
  alter vdn_select dc = 1
  op
  let i_dn_only = i(vvctrl)
  echo "i_dn_only = $&i_dn_only"
  destroy all
  alter vdn_select dc = 0
  op
  let i_idle = i(vvctrl)
  echo "i_idle = $&i_idle"
  destroy all

  * both steered into vctrl for the noise
  if pump_noise[0] > 0
    alter vup_select dc = 1
    alter vdn_select dc = 1
    noise v(sense) vvctrl dec 3 1e3 1e8 1
    setplot previous
    wrdata pump_noise.txt all
  end
end
.endc
.end
