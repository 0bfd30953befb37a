rawtide-synth model bench: the bbpd's input offset by bisection at its trim codes

vsup vdd 0 {vdd}
vbb vdd vdd_bbpd 0

* ref_clk at 50 MHz, ref_dtc 1.5 ns behind it, div_out moved by vstep around ref_dtc
vclk clk_src 0 pulse(0 {vdd} 0 60p 60p 9.94n 20n)
vref ref_src 0 pulse(0 {vdd} 1.5n 60p 60p 9.94n 20n)
vstep div_src 0 pulse(0 {vdd} 1.5n 60p 60p 9.94n 20n)

* every source shaped by two kit inverters like a real driver
xpclk1 clk_mid clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnclk1 clk_mid clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpclk2 ref_clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnclk2 ref_clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpref1 ref_mid ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnref1 ref_mid ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpref2 ref_dtc ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnref2 ref_dtc ref_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpdiv1 div_mid div_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xndiv1 div_mid div_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpdiv2 div_out div_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xndiv2 div_out div_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

* The bench adds the bbpd as xdut on these nodes and vdd_bbpd, its trim pins driven
* through 1 kOhm by the sources vxdut_bbtrim0 to vxdut_bbtrim6.
* stand-in for a standard-cell input plus its wire
cload bb_early 0 5f

.options method=trap

.control
set num_threads=1
op
setplot const
let vsupply = op1.v(vdd)
let vhalf = vsupply/2
set vstr = "$&vsupply"
set vh = "$&vhalf"

* The bench composes bbpd_codes and delay_codes, with their numbers in bbpd_code_count
* and delay_code_count. Each of bbpd_codes has its offset bisected in eight halvings of
* +-40 ps, referred to the pins, positive when the flop calls a divider edge that is on
* time early. Each run is read on the comparator's latch before the retiming flop, so it
* can stop at 4.2 ns.
let index = 0
while index < bbpd_code_count
  setplot const
  let code = bbpd_codes[index]
  let bitvalue = 1
  let bit = 0
  while bit lt 7
    let level = vsupply*(floor(code/bitvalue) % 2)
    set bstr = "$&bit"
    alter vxdut_bbtrim{$bstr} dc = $&level
    let bitvalue = bitvalue*2
    let bit = bit + 1
  end

  let early = -40
  let late = 40
  let pinearly = -40
  let pinlate = 40
  let count = 0
  while count lt 8
    let middle = (early + late)/2
    let start = 1.5e-9 + middle*1e-12
    set sstr = "$&start"
    alter @vstep[pulse] = [ 0 $vstr $sstr 60p 60p 9.94n 20n ]
    tran 1p 4.2n 0 10p
    meas tran decision find v(xdut.early) at=4n > /dev/null
    meas tran tref when v(ref_dtc)=$vh rise=1 > /dev/null
    meas tran tdiv when v(div_out)=$vh rise=1 > /dev/null
    let pin = (tdiv - tref)*1e12
    if decision gt vhalf
      let early = middle
      let pinearly = pin
    else
      let late = middle
      let pinlate = pin
    end
    let count = count + 1
  end
  setplot const
  let offset = (pinearly + pinlate)/2
  echo "offset_ps_at_code$&code = $&offset"
  let index = index + 1
end

* The trim's delay at each of delay_codes, from one run each: the area between ref_dtc
* and the input pair's reference gate over a fixed window, which is smooth from code to
* code where the crossings scatter with the time step.
alter @vstep[pulse] = [ 0 $vstr 1.5n 60p 60p 9.94n 20n ]
let index = 0
while index < delay_code_count
  setplot const
  let code = delay_codes[index]
  let bitvalue = 1
  let bit = 0
  while bit lt 7
    let level = vsupply*(floor(code/bitvalue) % 2)
    set bstr = "$&bit"
    alter vxdut_bbtrim{$bstr} dc = $&level
    let bitvalue = bitvalue*2
    let bit = bit + 1
  end
  tran 1p 4n 0 10p
  meas tran area_ref integ v(ref_dtc) from=1.3n to=3.5n > /dev/null
  meas tran area_sense integ v(xdut.ref_sense) from=1.3n to=3.5n > /dev/null
  let delay = (area_ref - area_sense)/vsupply*1e12
  echo "delay_ps_at_code$&code = $&delay"
  let index = index + 1
end
.endc
.end
