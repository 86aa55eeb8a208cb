* RF bench in normal mode
* Blocks around the drawn cores
.include ip/spdt_switch.spice
.include ip/det_array.spice

.options reltol=1e-4

* Supply and reference
vdd vdd 0 {vdd}
iref 0 iref dc 100u
riref iref 0 1meg

* Controls held low
vswtest swtest_drive 0 0
rswtest swtest_drive sw_test 50
vdeten deten_drive 0 0
rdeten deten_drive det_en 50

* Receive chain, with the test arm loaded by the six-port and the idle detectors
xsix tone test p3 p4 p5 p6 0 sixport
xswitch rfin test com sw_test vdd 0 spdt_switch
xdet p3 p4 p5 p6 o3 o3d o4 o4d o5 o5d o6 o6d idet vcas vdd 0 det_array
xbias iref det_en vb idet vcas vdd 0 bias
xlna com rfout vb vdd 0 lna

* Tester's tone port, idle in 50 ohm
rtone tone 0 50

* LNA alone at com, with RFOUT as its own port
iref_alone 0 iref_alone dc 100u
riref_alone iref_alone 0 1meg
xbias_alone iref_alone 0 vb_alone idet_alone vcas_alone vdd 0 bias
xlna_alone lna_in lna_out vb_alone vdd 0 lna

* Ports
* The .sp port resistances are noiseless in .noise, so the noise run sees a 50 ohm source and load that add nothing.
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
v3 lna_in 0 dc 0 ac 0 portnum 3 z0 50
v4 lna_out 0 dc 0 ac 0 portnum 4 z0 50

.control
set units=degrees

* Operating point
op
let ic_finger_ma = @q.xlna.xq1.qnpn13g2[ic] * 1e3 / 10
if ic_finger_ma <= 0
  echo "error: LNA collector current not found"
end
echo "ic_finger_ma = $&ic_finger_ma"
let ic_low = @q.xlna.xq1.qnpn13g2[ic]
let vdd_high = v(vdd) + 0.05
set ic_low_value = $&ic_low
set vdd_high_value = $&vdd_high

* Band, 24.0 to 24.25 GHz in 25 MHz steps
sp lin 11 24e9 24.25e9 0
let gain_db = db(s_2_1)
let s11_db = db(s_1_1)
let gain_min_db = vecmin(gain_db)
let s11_max_db = vecmax(s11_db)
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let k_band = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2 * abs(s_1_2 * s_2_1))
let k_band_min = vecmin(k_band)
set k_band_value = $&k_band_min
let s11_lna_com_mag = abs(s_3_3[5])
let s11_lna_com_deg = ph(s_3_3[5])
echo "gain_min_db = $&gain_min_db"
echo "s11_max_db = $&s11_max_db"
echo "s11_lna_com_mag = $&s11_lna_com_mag"
echo "s11_lna_com_deg = $&s11_lna_com_deg"

* Move of the LNA's input reflection at com when RFOUT is not 50 ohm
* The worst phase of a termination of magnitude r lines S22 up with it, so the move is
* |S12 S21| r / (1 - |S22| r).
let lna_loop = abs(s_3_4 * s_4_3)
let lna_s22 = abs(s_4_4)
let lna_s12s21_max = vecmax(lna_loop)
let shift_15db = vecmax(lna_loop * 10^(-15/20) / (1 - lna_s22 * 10^(-15/20)))
let shift_20db = vecmax(lna_loop * 10^(-20/20) / (1 - lna_s22 * 10^(-20/20)))
let shift_30db = vecmax(lna_loop * 10^(-30/20) / (1 - lna_s22 * 10^(-30/20)))
let shift_open = vecmax(abs(s_3_4 * s_4_3 / (1 - s_4_4)))
let shift_short = vecmax(abs(s_3_4 * s_4_3 / (1 + s_4_4)))
echo "lna_s12s21_max = $&lna_s12s21_max"
echo "rfout_shift_15db = $&shift_15db"
echo "rfout_shift_20db = $&shift_20db"
echo "rfout_shift_30db = $&shift_30db"
echo "rfout_shift_open = $&shift_open"
echo "rfout_shift_short = $&shift_short"

* Find the gain peak and the least K, 1 to 60 GHz in 100 MHz steps
sp lin 591 1e9 60e9 0
let gain_wide_db = db(s_2_1)
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let k_wide = (1 - abs(s_1_1)^2 - abs(s_2_2)^2 + abs(delta)^2) / (2 * abs(s_1_2 * s_2_1))
let gain_peak_db = vecmax(gain_wide_db)
let k_min = vecmin(k_wide)
let peak_index = 0
let k_index = 0
let i = 0
while i < length(k_wide)
  if gain_wide_db[i] >= gain_peak_db
    let peak_index = i
  end
  if k_wide[i] <= k_min
    let k_index = i
  end
  let i = i + 1
end
let gain_peak_ghz = real(frequency[peak_index]) / 1e9
let k_min_ghz = real(frequency[k_index]) / 1e9
if $k_band_value < k_min
  let k_min = $k_band_value
  let k_min_ghz = 24.125
end
echo "gain_peak_db = $&gain_peak_db"
echo "gain_peak_ghz = $&gain_peak_ghz"
echo "k_min = $&k_min"
echo "k_min_ghz = $&k_min_ghz"

* Keep the wide sweep for the datasheet and the Touchstone files
set wr_singlescale
set wr_vecnames
wrdata rf_wide.dat s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4 k_wide

* Noise figure at 24.125 GHz against a 290 K source
noise v(rfout) v1 lin 1 24.125e9 24.125e9
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
echo "nf_db = $&nf_db"

* Noise figure across the band's neighbourhood, for the datasheet
* A swept .noise leaves its integrated plot current, so the spectrum is one plot back.
noise v(rfout) v1 lin 25 18e9 30e9
setplot previous
let nf_sweep_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
wrdata rf_nf.dat nf_sweep_db

* Step the supply 50 mV up for the LNA current's sensitivity
* The supply is stepped after the small-signal runs, so they all see the corner's own VDD.
alter vdd dc = $vdd_high_value
op
let ic_high = @q.xlna.xq1.qnpn13g2[ic]
let lna_ic_vdd_pct_v = 100 * (ic_high / $ic_low_value - 1) / 0.05
echo "lna_ic_vdd_pct_v = $&lna_ic_vdd_pct_v"

* Report run statistics for the post script
rusage time
rusage tranpoints
.endc

.end
