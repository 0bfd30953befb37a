rawtide-synth model bench: the bbpd's input offset by bisection, for a mismatch sample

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

* The bench adds the bbpd (any trim pins at the zero-offset code) on these nodes and vdd_bbpd.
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

* Ten one-cycle runs halve the interval, each read 0.5 ns after the falling edge of
* ref_clk. The offset is referred to the pins, positive when the flop calls a divider
* edge that is on time early.
let early = -20
let late = 20
let pinearly = -20
let pinlate = 20
let count = 0
while count lt 10
  let middle = (early + late)/2
  let start = 1.5e-9 + middle*1e-12
  set sstr = "$&start"
  alter @vstep[pulse] = [ 0 $vstr $sstr 60p 60p 9.94n 20n ]
  tran 1p 10.6n 0 10p
  meas tran decision find v(bb_early) at=10.5n > /dev/null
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
let offset = (pinearly + pinlate)/2
echo "offset_signed_ps = $&offset"
.endc
.end
