Supply current in normal and test mode
* Blocks around the drawn cores
.include ip/spdt_switch.spice
.include ip/det_array.spice

* Place the top
.include ip/azo_top.spice
xtop rfin rfout tone iref sw_test det_en sel3 sel4 sel5 sel6 tp_p tp_n vdd 0 azo_top

* Supply power and reference current
vsupply vdd 0 {vdd}
vio iovdd 0 {vddio}
iiref 0 iref dc 100u
rref iref 0 1meg

* Terminate RF ports without a tone
rrfin rfin 0 50
rrfout rfout 0 50
rtone tone 0 50

* Hold every control low through 50 ohm, which is normal mode, then enter test mode
* with pair 3 on the pins at 200 ns
vsw sw_drive 0 pwl(0 0 200n 0 200.1n {vdd})
rsw sw_drive sw_test 50
vdet det_drive 0 pwl(0 0 200n 0 200.1n {vdd})
rdet det_drive det_en 50
vsel3 sel3_drive 0 pwl(0 0 200n 0 200.1n {vdd})
rsel3 sel3_drive sel3 50
vsel4 sel4_drive 0 0
rsel4 sel4_drive sel4 50
vsel5 sel5_drive 0 0
rsel5 sel5_drive sel5 50
vsel6 sel6_drive 0 0
rsel6 sel6_drive sel6 50

* Connect test pins through the pads to the tester
* The pad cells leave their substrate net sub! open, so it is made global and tied to ground.
.global sub!
vsub sub! 0 0
xpad_p 0 vdd 0 iovdd tp_pad_p tp_p sg13g2_IOPadAnalog
xpad_n 0 vdd 0 iovdd tp_pad_n tp_n sg13g2_IOPadAnalog
ctester_p tp_pad_p 0 10p
rtester_p tp_pad_p 0 10meg
ctester_n tp_pad_n 0 10p
rtester_n tp_pad_n 0 10meg

.options reltol=1e-3

.control
* Run a short transient
* An operating point is not used because a failed one silently turns into a transient.
save vsupply#branch tp_p tp_n
tran 100p 1000n
if length(time) < 2
  echo "idd run failed"
  quit 1
end
if time[length(time) - 1] < 999n
  echo "idd run stopped early"
  quit 1
end

* Average the supply current
meas tran idd_avg avg vsupply#branch from=100n to=200n
let idd_ma = -1000 * idd_avg
echo "idd_ma = $&idd_ma"
meas tran tp_p_normal find v(tp_p) at=200n
meas tran tp_n_normal find v(tp_n) at=200n
let tp_diff_mv = 1000 * (tp_p_normal - tp_n_normal)
echo "tp_diff_mv = $&tp_diff_mv"

* Average it again in test mode, in two halves to show that it has settled
meas tran idd_test_early avg vsupply#branch from=800n to=900n
meas tran idd_test_avg avg vsupply#branch from=900n to=1000n
let idd_test_ma = -1000 * idd_test_avg
let idd_test_drift_pct = 100 * (idd_test_avg / idd_test_early - 1)
echo "idd_test_ma = $&idd_test_ma"
echo "idd_test_drift_pct = $&idd_test_drift_pct"

* run statistics for the post script
rusage time
rusage tranpoints
.endc

.end
