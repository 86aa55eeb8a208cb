* Test mux

.subckt test_mux o3 o3d o4 o4d o5 o5d o6 o6d sel3 sel4 sel5 sel6 tp_p tp_n vdd vss

* Invert the selects
xinv3n sel3b sel3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; drives two 56 um PMOS gates, 0.4 ns at slow_cold
xinv3p sel3b sel3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; twice the NMOS for a balanced edge
xinv4n sel4b sel4 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xinv4p sel4b sel4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xinv5n sel5b sel5 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xinv5p sel5b sel5 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xinv6n sel6b sel6 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xinv6p sel6b sel6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* Switch each pair onto the test pins
* The detector outputs sit between 0.7 V and VDD - 0.15 V, where the NMOS has
* under 0.4 V of gate drive at slow_cold, so the PMOS carries the signal.
* The drains (the inner diffusions) face the shared tp nets to keep them light.
xg3pp tp_p sel3b o3 vdd sg13_lv_pmos w=56u l=0.13u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u ; 243 ohm at 0.7 V and slow_cold, 0.3 kohm down to 0.68 V
xg3pn tp_p sel3 o3 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; speeds the first rise of a pin from 0 V
xg3np tp_n sel3b o3d vdd sg13_lv_pmos w=56u l=0.13u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u
xg3nn tp_n sel3 o3d vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

xg4pp tp_p sel4b o4 vdd sg13_lv_pmos w=56u l=0.13u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u
xg4pn tp_p sel4 o4 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xg4np tp_n sel4b o4d vdd sg13_lv_pmos w=56u l=0.13u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u
xg4nn tp_n sel4 o4d vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

xg5pp tp_p sel5b o5 vdd sg13_lv_pmos w=56u l=0.13u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u
xg5pn tp_p sel5 o5 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xg5np tp_n sel5b o5d vdd sg13_lv_pmos w=56u l=0.13u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u
xg5nn tp_n sel5 o5d vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

xg6pp tp_p sel6b o6 vdd sg13_lv_pmos w=56u l=0.13u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u
xg6pn tp_p sel6 o6 vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xg6np tp_n sel6b o6d vdd sg13_lv_pmos w=56u l=0.13u ng=16 as=11.69p ad=10.64p ps=69.68u pd=62.08u
xg6nn tp_n sel6 o6d vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* Add wire estimates
cw3 sel3b vss 4f
cw4 sel4b vss 4f
cw5 sel5b vss 4f
cw6 sel6b vss 4f
cwp tp_p vss 5f
cwn tp_n vss 5f

.ends test_mux
