azo settle: tone step into the detector pairs, then a first selection onto the pins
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

* supply and reference current
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 100u
riref vref iref 1meg

* tone of -10 dBm from 50 ohm, on at 2 ns
vtone tsrc 0 dc 0 sin(0 0.2 24.125g 2n)
rtone tsrc tone 50

* controls through 50 ohm; the second run alone selects pair 3 at 100 ns and pair 4 at 600 ns
vswt cswt 0 {vdd}
rswt cswt swt 50
vden cden 0 {vdd}
rden cden den 50
vsel3 csel3 0 pulse(0 {vdd} 100n 100p 100p 500n 10u)
rsel3 csel3 sel3 50
vsel4 csel4 0 pulse(0 {vdd} 600n 100p 100p 5u 10u)
rsel4 csel4 sel4 50
rsel5 sel5 0 50
rsel6 sel6 0 50

* test pins through the kit's analog pads to the tester
* The pad cells leave their substrate net sub! open, so it is made global and tied to ground.
* The pads' iovss is held 0.2 V below ground. The kit's dantenna model matches its
* breakdown knee to a negative voltage, so its current and its 700 ns transit charge
* jump where a rising pin takes the diode past -3 n Vt, and a pin rising from 0 V at
* a ps step stalls there. Both pins see the same offset and leak 0.1 nA more at 85 C.
.global sub!
vsub sub! 0 0
vio iovdd 0 {vddio}
viovss iovss 0 -0.2
xpadp 0 vdd iovss iovdd pinp tp_p sg13g2_IOPadAnalog
xpadn 0 vdd iovss iovdd pinn tp_n sg13g2_IOPadAnalog
ctestp pinp 0 10p
rtestp pinp 0 10meg
ctestn pinn 0 10p
rtestn pinn 0 10meg

.options reltol=1e-3

.control
* tone step with the mux deselected
save v(o3) v(o3d) v(o4) v(o4d) v(o5) v(o5d) v(o6) v(o6d)
tran 2.59e-12 60n 0 2.59e-12
let points_tone = length(time)
wrdata settle.dat v(o3)-v(o3d) v(o4)-v(o4d) v(o5)-v(o5d) v(o6)-v(o6d)
echo "points_tone = $&points_tone"
destroy all

* select pair 3 from 0 V, then step to pair 4, tone off
* The 20 uV settling target needs a tighter reltol than the tone run.
alter @vtone[sin] = [ 0 0 24.125e9 2e-9 0 ]
option reltol=1e-4
save v(pinp) v(pinn) v(xmux.sel3b) v(xmux.sel4b)
tran 0.1n 1.1u 0 0.2n
let points_pins = length(time)
wrdata pins.dat v(pinp) v(pinn) v(xmux.sel3b) v(xmux.sel4b)
echo "points_pins = $&points_pins"

* run statistics for the post script
rusage time
rusage tranpoints
.endc

.end
