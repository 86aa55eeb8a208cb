* Antenna and test switch core

.subckt switch_core ant test com sw_test vdd vss

* Control inverters
xmn1 sw_testb sw_test vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 sw_testb sw_test vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 sw_testd sw_testb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 sw_testd sw_testb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Gate resistors
xrg1 sw_testb gant vss rppd w=0.5u l=19u   ; 10 kohm, keeps the off gate floating at RF
xrg2 sw_testd gtest vss rppd w=0.5u l=19u
xrg3 sw_testd gshant vss rppd w=0.5u l=19u
xrg4 sw_testb gshtest vss rppd w=0.5u l=19u

* Series devices
xmsant ant gant com vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u   ; wide for loss, held back for isolation
xmstest test gtest com vss sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* Shunt devices
xmshant ant gshant vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmshtest test gshtest vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

.ends switch_core
