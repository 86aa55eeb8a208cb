azo psrr: supply rejection of the detector pairs with the tone on
* Blocks around the drawn cores
.include ip/spdt_switch.spice
.include ip/det_array.spice

* test path
xsix tone dut p3 p4 p5 p6 0 sixport
xsw rfin dut com swt vdd 0 spdt_switch
xdet p3 p4 p5 p6 o3 o3d o4 o4d o5 o5d o6 o6d idet vcas vdd 0 det_array
xmux o3 o3d o4 o4d o5 o5d o6 o6d sel3 sel4 sel5 sel6 tp_p tp_n vdd 0 test_mux
xbias iref den vb idet vcas vdd 0 bias

* matched load at com, antenna in 50 ohm
rload com 0 50
rant rfin 0 50

* supply through the package, 20 mV step at 30 ns
* The logic load switches at ripple_hz (make mc also runs 1 MHz), and the readings
* after the step span one of its periods.
.param ripple_hz = 10meg
.csparam ripple_rate = {ripple_hz}
vsup vsrc 0 dc {vdd} ac 1 pwl(0 {vdd} 30n {vdd} 30.1n {vdd+0.02})
rsup vsrc vsup1 0.5
lsup vsup1 vdd 1n

* sensor logic on the same rail, 20 mA from the step on
ilogic vdd 0 pulse(0 20m 30n 1n 1n {0.5/ripple_hz-1n} {1/ripple_hz})

* reference current from the quiet bench supply
vref vref 0 {vdd}
iref vref iref 100u
riref vref iref 1meg

* tone of -10 dBm from 50 ohm
* The tone runs at 8 time points a period. It is set to 22.872 GHz, which the
* trapezoidal rule at that step realises as 24.125 GHz.
vtone tsrc 0 dc 0 sin(0 0.2 22.872g)
rtone tsrc tone 50

* test mode
vswt cswt 0 {vdd}
rswt cswt swt 50
vden cden 0 {vdd}
rden cden den 50
rsel3 sel3 0 50
rsel4 sel4 0 50
rsel5 sel5 0 50
rsel6 sel6 0 50
* The mux stays deselected, so the pads are left out and the pins see the tester resistance.
rtestp tp_p 0 10meg
rtestn tp_n 0 10meg

.options reltol=1e-3

.control
* shape from 1 kHz to 10 MHz, tone off
ac dec 10 1k 10meg
let worst_ac = 1e3
foreach pair 3 4 5 6
  let ratio = db(v(vdd)) - db(v(o$pair) - v(o{$pair}d))
  let low = minimum(ratio)
  if low < worst_ac
    let worst_ac = low
  end
end
echo "psrr_ac_min_db = $&worst_ac"
destroy all

* Both runs read from 20 ns to the step at 30 ns, and over one period of the
* logic load from 50 ns on. The step thus includes the load's mean drop, and
* every figure is taken against the change measured at vdd.
let stop = 50n + 1/ripple_rate
let omega = 2*pi*ripple_rate
echo "ripple_hz = $&ripple_rate"

* tone off: readings before the step and the emitter currents on both sides
alter @vtone[sin] = [ 0 0 22.872e9 0 0 ]
save v(vdd) v(o3) v(o3d) v(o4) v(o4d) v(o5) v(o5d) v(o6) v(o6d) v(xdet.xcore.e3) v(xdet.xcore.e3d) v(xdet.xcore.e4) v(xdet.xcore.e4d) v(xdet.xcore.e5) v(xdet.xcore.e5d) v(xdet.xcore.e6) v(xdet.xcore.e6d)
tran 0.2n $&stop 0 0.2n
set offplot = $curplot
let points_off = length(time)
echo "points_off = $&points_off"
meas tran vdd_before avg v(vdd) from=20n to=30n
meas tran vdd_after avg v(vdd) from=50n to=$&stop
let emitters = v(xdet.xcore.e3) + v(xdet.xcore.e3d) + v(xdet.xcore.e4) + v(xdet.xcore.e4d) + v(xdet.xcore.e5) + v(xdet.xcore.e5d) + v(xdet.xcore.e6) + v(xdet.xcore.e6d)
meas tran emit_before avg emitters from=20n to=30n
meas tran emit_after avg emitters from=50n to=$&stop
let idet_vdd = 100*(emit_after - emit_before)/emit_before/(vdd_after - vdd_before)
echo "idet_vdd_pct_v = $&idet_vdd"
foreach pair 3 4 5 6
  let diff = v(o$pair) - v(o{$pair}d)
  meas tran off{$pair} avg diff from=20n to=30n
  let offset_mv = 1000*off{$pair}
  echo "offset{$pair}_mv = $&offset_mv"
end

* tone on: step and ripple
* The tone-off plot is kept, so its readings come from the same mismatch sample.
alter @vtone[sin] = [ 0 0.2 22.872e9 0 0 ]
tran 5.465e-12 $&stop 0 5.465e-12
let points_on = length(time)
echo "points_on = $&points_on"
meas tran vdd_before avg v(vdd) from=20n to=30n
meas tran vdd_after avg v(vdd) from=50n to=$&stop
let cos_vdd = v(vdd)*cos(omega*time)
let sin_vdd = v(vdd)*sin(omega*time)
meas tran vdd_c integ cos_vdd from=50n to=$&stop
meas tran vdd_s integ sin_vdd from=50n to=$&stop
let ripple_vdd = sqrt(vdd_c^2 + vdd_s^2)
let worst = 1e3
let share_max = 0
foreach pair 3 4 5 6
  let diff = v(o$pair) - v(o{$pair}d)
  meas tran before avg diff from=20n to=30n
  meas tran after avg diff from=50n to=$&stop
  let step_db = 20*log10(abs(vdd_after - vdd_before)/(abs(after - before) + 1e-12))
  let cos_diff = diff*cos(omega*time)
  let sin_diff = diff*sin(omega*time)
  meas tran diff_c integ cos_diff from=50n to=$&stop
  meas tran diff_s integ sin_diff from=50n to=$&stop
  let ripple_db = 20*log10(ripple_vdd/(sqrt(diff_c^2 + diff_s^2) + 1e-15))
  let signal = before - {$offplot}.off{$pair}
  let share = 100*abs((after - before)*0.01/(vdd_after - vdd_before)/signal)
  let signal_mv = 1000*signal
  echo "signal{$pair}_mv = $&signal_mv"
  echo "psrr{$pair}_step_db = $&step_db"
  echo "psrr{$pair}_ripple_db = $&ripple_db"
  echo "ripple_share{$pair}_pct = $&share"
  if step_db < worst
    let worst = step_db
  end
  if ripple_db < worst
    let worst = ripple_db
  end
  if share > share_max
    let share_max = share
  end
end
echo "psrr_min_db = $&worst"
echo "ripple_share_max_pct = $&share_max"

* run statistics for the post script
rusage time
rusage tranpoints
.endc

.end
