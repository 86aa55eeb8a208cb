* LNA and detector bias

.subckt bias iref det_en vb idet vdd vss

* IREF sink and copy
xmn1 iref iref vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   ; long L, so the copy holds over the pgate swing
xmn2 pgate iref vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* PMOS mirror to the HBT reference
* The drop across xrlow lowers the diode drain to near the output drain, so both copies see similar Vds.
xrlow pdrain pgate vss rppd w=1u l=7.7u   ; 2 kohm, 0.2 V at IREF
xmp1 pdrain pgate vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmp2 vref pgate vdd vdd sg13_lv_pmos w=460u l=1u ng=92 as=88.9p ad=87.4p ps=505.6u pd=495u   ; trimmed for 6 mA in the LNA at tt, wide for slow_cold headroom

* HBT reference, 1:10 to the LNA device
xqref vref qbase eref vss npn13G2 Nx=1
xrbase vref qbase vss rppd w=0.5u l=38u   ; ten times the feed, so both base-current drops match
xreref eref vss vss rsil w=2u l=0.72u   ; ten times the LNA emitter coil loss
xcref vref vss cap_cmim w=20u l=20u   ; 600 fF, holds the feed end quiet at 24 GHz

* Base feed
xrfeed vref vb vss rppd w=0.5u l=3.8u   ; 2 kohm, isolates the LNA base at RF

* det_en inverter
xmn3 det_enb det_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3 det_enb det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Detector leg, gated by det_en
xmp4 dsrc det_enb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.9p ad=9.12p ps=63.64u pd=51.04u   ; wide, so the gate drop stays near 5 mV
xmp5 idet pgate dsrc vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* Keep-alive leg
xmp6 idet pgate vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u   ; about 0.25 uA, keeps the detector HBTs out of the self-heating stall

* Wire estimates
cw1 pdrain vss 5f
cw6 pgate vss 3f
cw2 vref vss 5f
cw3 qbase vss 2f
cw4 dsrc vss 3f
cw5 det_enb vss 2f

.ends bias
