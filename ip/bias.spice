* LNA and detector bias

.subckt bias iref det_en vb idet vcas vdd vss

* Quiet reference diode
* IREF comes from the tester's own supply, so dref does not follow VDD.
xqd dref dref vss vss npn13G2 Nx=1   ; 100 uA, the density of every detector instance
xrpin iref dref vss rppd w=2u l=0.5u   ; about 70 ohm, the pin's route to the diode
xcdref dref vss cap_cmim w=20u l=20u   ; 600 fF

* Cascode gate
* vcas draws no DC, so the filter only keeps the detectors' RF and the det_en
* step off the cascode gates.
xrvcas dref vcas vss rppd w=0.5u l=38u   ; 20 kohm
xcvcas vcas vss cap_cmim w=20u l=20u   ; 600 fF, 12 ns

* Reference copy into the PMOS mirror
xqc pgate dref vss vss npn13G2 Nx=1   ; 100 uA copy of the stack

* PMOS mirror to the HBT reference
* The copy has only VDD - Vbe across it at 1.08 V and runs near triode. xmc holds the
* diode's drain at the copy's drain voltage instead, so both see the same Vds at every
* VDD and the ratio holds whether or not they saturate.
xmp1 pdrain pgate vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xmp2 vref pgate vdd vdd sg13_lv_pmos w=490u l=1u ng=98 as=94.7p ad=93.1p ps=538.6u pd=527.2u   ; trimmed for 6 mA in the LNA at tt
xmc pgate gc pdrain pdrain sg13_lv_pmos w=40u l=0.5u ng=10 as=8.2p ad=6.8p ps=53.12u pd=42.72u   ; own well, so VDD does not move its Vth

* Drain level for xmc
* xmr is one finger of xmc at about a tenth of its current, so its source sits at vref
* and xmc's source, one Vsg above gc, lands on vref too.
xmr gc gc vref vref sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrg gc vss vss rppd w=0.5u l=68u   ; about 35 kohm, 9 uA at gc
* xrg runs xmr slightly below xmc's density, so the diode drain sits a few mV above vref.
* That offset cancels the rise of xqc with its own Vce at 1.08 V.

* HBT reference, 1:10 to the LNA device
xqref vref qbase eref vss npn13G2 Nx=1
xrbase vref qbase vss rppd w=0.5u l=38u   ; ten times the feed, so both base-current drops match
xreref eref vss vss rsil w=2u l=0.47u   ; ten times the LNA emitter coil loss
xcref vref vss cap_cmim w=20u l=20u   ; 600 fF, holds the feed end quiet at 24 GHz

* Base feed
xrfeed vref vb vss rppd w=0.5u l=3.8u   ; 2 kohm, isolates the LNA base at RF

* det_en inverter
xmn3 det_enb det_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3 det_enb det_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Detector bias switch
* A PMOS passes dref because an NMOS would have only VDD - Vbe of gate drive at slow_cold.
* Its well sits on dref, not VDD, so the body effect cannot carry VDD into the
* detectors' base current drop.
xmp4 idet det_enb dref dref sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=14.36u pd=7.76u
xmn4 idet det_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds the detectors off in normal mode

* Wire estimates
cw1 pdrain vss 5f
cw9 gc vss 2f
cw6 pgate vss 3f
cw2 vref vss 5f
cw3 qbase vss 2f
cw5 det_enb vss 2f
cw7 dref vss 3f
cw8 vcas vss 3f

.ends bias
