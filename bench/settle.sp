azo settle: tone step into the detector pairs, then a first selection onto the pins

* test path
* The bias block leaves its vcas pin open, so the cascode gates take the iref
* pin node that vcas stands for.
xsix tone dut p3 p4 p5 p6 0 sixport
xsw rfin dut com swt vdd 0 spdt_switch
xdet p3 p4 p5 p6 o3 o3d o4 o4d o5 o5d o6 o6d idet iref vdd 0 det_array
xmux o3 o3d o4 o4d o5 o5d o6 o6d sel3 sel4 sel5 sel6 tp_p tp_n vdd 0 test_mux
xbias iref den vb idet iref nbias vdd 0 bias

* matched load at com, antenna in 50 ohm
rload com 0 50
rant rfin 0 50

* supply and reference current
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 100u
riref vref iref 1meg

* tone of -10 dBm from 50 ohm, on at 2 ns
vtone tsrc 0 dc 0 sin(0 0.2 24.125g 2n)
rtone tsrc tone 50

* controls through 50 ohm; pair 3 is selected at 100 ns in the second run only
vswt cswt 0 {vdd}
rswt cswt swt 50
vden cden 0 {vdd}
rden cden den 50
vsel3 csel3 0 pulse(0 {vdd} 100n 100p 100p 5u 10u)
rsel3 csel3 sel3 50
rsel4 sel4 0 50
rsel5 sel5 0 50
rsel6 sel6 0 50

* tester on the test pins
* The kit's analog pad is left out: with it, the first rise of a pin from 0 V
* stalls ngspice at slow_hot (see signoff/pending).
ctestp tp_p 0 10p
rtestp tp_p 0 10meg
ctestn tp_n 0 10p
rtestn tp_n 0 10meg

.options reltol=1e-3

.control
* tone step with the mux deselected
save v(o3) v(o3d) v(o4) v(o4d) v(o5) v(o5d) v(o6) v(o6d)
tran 2.59e-12 60n 0 2.59e-12
let points_tone = length(time)
wrdata settle.dat v(o3)-v(o3d) v(o4)-v(o4d) v(o5)-v(o5d) v(o6)-v(o6d)
echo "points_tone = $&points_tone"
destroy all

* first selection onto the pins, tone off
alter @vtone[sin] = [ 0 0 24.125e9 2e-9 0 ]
save v(tp_p) v(tp_n)
tran 0.1n 1.1u 0 0.2n
let points_pins = length(time)
wrdata pins.dat v(tp_p) v(tp_n)
echo "points_pins = $&points_pins"

* run statistics for the post script
rusage time
rusage tranpoints
.endc

.end
