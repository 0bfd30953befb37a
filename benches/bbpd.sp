rawtide-synth bbpd: decisions, retimed settling, offset, loads and delay trim

vsup vdd 0 {vdd}
vbb vdd vdd_bbpd 0

* ref_clk at 50 MHz, ref_dtc 1.5 ns behind it (the shortest DTC delay leaves the least margin)
vclk clk_src 0 pulse(0 {vdd} 0 60p 60p 9.94n 20n)
vref ref_src 0 pulse(0 {vdd} 1.5n 60p 60p 9.94n 20n)

* div_out late by 2 ps, early by 2, late by 5, early by 5, late by 10, early by 10, then aligned,
* so that every decision has to overturn the one before it
vdiv div_src div_step pwl(0 0 1.502n 0 1.562n {vdd} 11.502n {vdd} 11.562n 0
+ 21.498n 0 21.558n {vdd} 31.498n {vdd} 31.558n 0 41.505n 0 41.565n {vdd} 51.505n {vdd} 51.565n 0
+ 61.495n 0 61.555n {vdd} 71.495n {vdd} 71.555n 0 81.51n 0 81.57n {vdd} 91.51n {vdd} 91.57n 0
+ 101.49n 0 101.55n {vdd} 111.49n {vdd} 111.55n 0 121.5n 0 121.56n {vdd} 131.5n {vdd} 131.56n 0)

* zero here, takes over for the one-cycle runs of the offset search
vstep div_step 0 pulse(0 0 1.5n 60p 60p 9.94n 20n)

* every source shaped by two kit inverters like a real driver
xpclk1 clk_mid clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnclk1 clk_mid clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpclk2 ref_clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnclk2 ref_clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpref1 ref_mid ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnref1 ref_mid ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpref2 ref_drv ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnref2 ref_drv ref_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpdiv1 div_mid div_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xndiv1 div_mid div_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpdiv2 div_drv div_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xndiv2 div_drv div_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

* ammeters for the input charge
vqref ref_drv ref_dtc 0
vqdiv div_drv div_out 0
vqclk ref_clk ref_clk_in 0

* trim code from kit buffers of about 1 kOhm, reset to 64
vtrim0 trim0_src 0 pulse(0 0 0 1n 1n 1n 2n)
vtrim1 trim1_src 0 pulse(0 0 0 1n 1n 1n 2n)
vtrim2 trim2_src 0 pulse(0 0 0 1n 1n 1n 2n)
vtrim3 trim3_src 0 pulse(0 0 0 1n 1n 1n 2n)
vtrim4 trim4_src 0 pulse(0 0 0 1n 1n 1n 2n)
vtrim5 trim5_src 0 pulse(0 0 0 1n 1n 1n 2n)
vtrim6 trim6_src 0 pulse({vdd} {vdd} 0 1n 1n 1n 2n)
rtrim0 trim0_src bbtrim0 1k
rtrim1 trim1_src bbtrim1 1k
rtrim2 trim2_src bbtrim2 1k
rtrim3 trim3_src bbtrim3 1k
rtrim4 trim4_src bbtrim4 1k
rtrim5 trim5_src bbtrim5 1k
rtrim6 trim6_src bbtrim6 1k
cw_trim0 bbtrim0 0 2f
cw_trim1 bbtrim1 0 2f
cw_trim2 bbtrim2 0 2f
cw_trim3 bbtrim3 0 2f
cw_trim4 bbtrim4 0 2f
cw_trim5 bbtrim5 0 2f
cw_trim6 bbtrim6 0 2f

xdut ref_dtc div_out ref_clk_in bbtrim0 bbtrim1 bbtrim2 bbtrim3 bbtrim4 bbtrim5 bbtrim6 bb_early vdd_bbpd 0 bbpd

* stand-in for a standard-cell input plus its wire
cload bb_early 0 5f

.options method=trap

.control
set num_threads=1
op
setplot const
let vsupply = op1.v(vdd)
let vhalf = vsupply/2
let vlow = vsupply*0.1
let vhigh = vsupply*0.9
set vstr = "$&vsupply"
set vh = "$&vhalf"
set vl = "$&vlow"
set vhi = "$&vhigh"

* six decisions in a row, each read 0.5 ns after the falling edge of ref_clk
* The trim code swaps between 64 and 63 every cycle, every bit at once, 0.2 ns ahead of
* ref_dtc, so a code that reached the units unlatched would move these decisions.
alter @vtrim6[pulse] = [ $vstr 0 1.3n 20p 20p 19.96n 40n ]
alter @vtrim0[pulse] = [ 0 $vstr 1.3n 20p 20p 19.96n 40n ]
alter @vtrim1[pulse] = [ 0 $vstr 1.3n 20p 20p 19.96n 40n ]
alter @vtrim2[pulse] = [ 0 $vstr 1.3n 20p 20p 19.96n 40n ]
alter @vtrim3[pulse] = [ 0 $vstr 1.3n 20p 20p 19.96n 40n ]
alter @vtrim4[pulse] = [ 0 $vstr 1.3n 20p 20p 19.96n 40n ]
alter @vtrim5[pulse] = [ 0 $vstr 1.3n 20p 20p 19.96n 40n ]
tran 1p 122n 0 10p
setplot const
compose expected values 0 1 0 1 0 1
let errors = 0
let margin = 1e3
setplot tran1
let cycle = 0
while cycle lt 6
  let readat = 10.5e-9 + cycle*20e-9
  set rstr = "$&readat"
  meas tran decision find v(bb_early) at=$rstr > /dev/null
  let errors = errors + abs((decision gt vhalf) - expected[cycle])
  if cycle gt 0
    let after = 9e-9 + cycle*20e-9
    set astr = "$&after"
    if expected[cycle] gt 0
      meas tran settled when v(bb_early)=$vhi rise=1 td=$astr > /dev/null
    else
      meas tran settled when v(bb_early)=$vl fall=1 td=$astr > /dev/null
    end
    let nextafter = 21e-9 + cycle*20e-9
    set nstr = "$&nextafter"
    meas tran nextedge when v(div_out)=$vh rise=1 td=$nstr > /dev/null
    let margin = min(margin, (nextedge - settled)*1e9)
  end
  let cycle = cycle + 1
end
meas tran qrefrise integ i(vqref) from=21n to=23n > /dev/null
meas tran qdivrise integ i(vqdiv) from=21n to=23n > /dev/null
meas tran qclkrise integ i(vqclk) from=19.5n to=21.5n > /dev/null
meas tran qreffall integ i(vqref) from=31n to=33n > /dev/null
meas tran qdivfall integ i(vqdiv) from=31n to=33n > /dev/null
meas tran qclkfall integ i(vqclk) from=29.5n to=31.5n > /dev/null
meas tran isupply avg i(vbb) from=19.5n to=99.5n > /dev/null
let cinref = (abs(qrefrise) + abs(qreffall))/2/vsupply*1e15
let cindiv = (abs(qdivrise) + abs(qdivfall))/2/vsupply*1e15
let cinclk = (abs(qclkrise) + abs(qclkfall))/2/vsupply*1e15
let mismatch = abs(cinref - cindiv)
let power = abs(isupply)*vsupply*1e3
echo "decision_errors = $&errors"
echo "settle_margin_ns = $&margin"
echo "input_load_mismatch_ff = $&mismatch"
echo "cin_ref_dtc_ff = $&cinref"
echo "cin_div_out_ff = $&cindiv"
echo "cin_ref_clk_ff = $&cinclk"
echo "bbpd_power_mw = $&power"

* offset by bisection, at the zero-offset code 64 and at both ends of the trim, each
* run read on the comparator's latch once it has settled, before the retiming flop
* A positive signed offset calls early a divider edge that is on time.
alter @vdiv[pwl] = [ 0 0 100n 0 ]
foreach code 64 0 127
  setplot const
  let bitvalue = 1
  let bit = 0
  while bit lt 7
    let level = vsupply*(floor($code/bitvalue) % 2)
    set lstr = "$&level"
    set bstr = "$&bit"
    alter @vtrim{$bstr}[pulse] = [ $lstr $lstr 0 1n 1n 1n 2n ]
    let bitvalue = bitvalue*2
    let bit = bit + 1
  end
  let window = 20 + 100*($code ne 64)
  let early = -window
  let late = window
  let pinearly = -window
  let pinlate = window
  let count = 0
  let steps = 10 + 2*($code ne 64)
  while count lt steps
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
  let point{$code} = (pinearly + pinlate)/2
end
let offset = abs(point64)
let spandown = point64 - point0
let spanup = point127 - point64
let span = min(spandown, spanup)
let stepmean = (point127 - point0)/127
echo "offset_ps = $&offset"
echo "offset_signed_ps = $&point64"
echo "trim_step_mean_ps = $&stepmean"
echo "trim_span_down_ps = $&spandown"
echo "trim_span_up_ps = $&spanup"
echo "trim_span_ps = $&span"

* trim steps at every carry below 64 and at both ends of the code range
* Each code runs alone, and its edge is timed by the area between ref_dtc and the input
* pair's reference gate. The areas change smoothly from code to code, where the crossings
* scatter by 0.2 ps with the time step.
alter @vstep[pulse] = [ 0 0 1.5n 60p 60p 9.94n 20n ]
setplot const
let stepmax = 0
let stepmin = 1e3
let reversals = 0
let previous = -2
let previousdelay = 0
let delay = 0
let step = 0
foreach code 0 1 2 3 4 7 8 15 16 31 32 63 64 65 126 127
  setplot const
  let bitvalue = 1
  let bit = 0
  while bit lt 7
    let level = vsupply*(floor($code/bitvalue) % 2)
    set lstr = "$&level"
    set bstr = "$&bit"
    alter @vtrim{$bstr}[pulse] = [ $lstr $lstr 0 1n 1n 1n 2n ]
    let bitvalue = bitvalue*2
    let bit = bit + 1
  end
  tran 1p 4n 0 10p
  meas tran area_ref integ v(ref_dtc) from=1.3n to=3.5n > /dev/null
  meas tran area_sense integ v(xdut.ref_sense) from=1.3n to=3.5n > /dev/null
  let delay = (area_ref - area_sense)/vsupply*1e12
  if $code eq previous + 1
    let step = delay - previousdelay
    echo trim step from code $&previous: $&step ps
    let stepmax = max(stepmax, abs(step))
    let stepmin = min(stepmin, step)
    let reversals = reversals + (step le 0)
  end
  let previous = $code
  let previousdelay = delay
end
echo "trim_step_max_ps = $&stepmax"
echo "trim_step_min_ps = $&stepmin"
echo "trim_reversals = $&reversals"
.endc

.end
