rawtide-synth model bench: filter transimpedance and noise, loaded by the ring and the bias cell

* supply and bias, the pump's input diode on the bias cell's other output
vsup vdd 0 {vdd}
xbias ibias_cp ibias_vco vpreset vdd 0 bias
xload_cp ibias_cp ibias_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the ring on vtune, band code from kit buffers of about 1 kOhm
vselect0 select0 0 0
vselect1 select1 0 0
vselect2 select2 0 0
vselect3 select3 0 1
bband0 band0_drive 0 v={vdd}*v(select0)
bband1 band1_drive 0 v={vdd}*v(select1)
bband2 band2_drive 0 v={vdd}*v(select2)
bband3 band3_drive 0 v={vdd}*v(select3)
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rband2 band2_drive band2 1k
rband3 band3_drive band3 1k
xvco vtune band0 band1 band2 band3 ibias_vco 0 vco_out vdd 0 vco

* vring held for AC by a large capacitor behind a meter, so the V-to-I's output current can be
* read; at DC the hold is open and the ring stays at its own operating point
vmeter_vring xvco.vring vring_hold 0
chold_vring vring_hold 0 1

* pump current into vctrl, preset switch open
* 1 GOhm only sets the operating point, far above the pump's own output resistance.
iac 0 vctrl dc 0 ac 1
rdc vctrl dc_level 1g
vdc_level dc_level 0 0.85
rhold hold 0 1k
xlpf vctrl vtune hold vpreset vdd 0 lpf

* wire estimates, as between the blocks of the core
cw_vctrl vctrl 0 10f
cw_vtune vtune 0 10f
cw_ibias_cp ibias_cp 0 10f
cw_ibias_vco ibias_vco 0 10f
cw_vpreset vpreset 0 10f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set sqrnoise

* The bench composes filter_band, filter_vctrl and filter_noise in the const plot.
let band = filter_band[0]
let with_noise = filter_noise[0]
alter vselect0 dc = band - 2*floor(band/2)
alter vselect1 dc = floor(band/2) - 2*floor(band/4)
alter vselect2 dc = floor(band/4) - 2*floor(band/8)
alter vselect3 dc = floor(band/8)
alter vdc_level dc = filter_vctrl[0]

ac dec 20 1k 1g
let z_real = real(v(vctrl))
let z_imag = imag(v(vctrl))
let t_real = real(v(vtune))
let t_imag = imag(v(vtune))
let vtoi = i(vmeter_vring)/v(vtune)
let g_real = real(vtoi)
let g_imag = imag(vtoi)
wrdata lpf_ac.txt z_real z_imag t_real t_imag g_real g_imag
destroy all

if with_noise > 0
  noise v(vtune) iac dec 3 1e3 1e8 1
  setplot previous
  wrdata lpf_noise.txt all
end
.endc
.end
