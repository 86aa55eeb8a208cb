* Test mux

.subckt test_mux o3 o3d o4 o4d o5 o5d o6 o6d sel3 sel4 sel5 sel6 tp_p tp_n vdd vss

* Invert the selects
xinv3n sel3b sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, the load is two PMOS gates and speed is not critical
xinv3p sel3b sel3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for a balanced edge
xinv4n sel4b sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv4p sel4b sel4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv5n sel5b sel5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv5p sel5b sel5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv6n sel6b sel6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv6p sel6b sel6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Switch each pair onto the test pins
* The detector outputs sit between 0.7 V and VDD - 0.15 V, where the NMOS has
* under 0.4 V of gate drive at slow_cold, so the PMOS carries the signal.
* The drains (two inner diffusions) face the shared tp nets to keep them light.
xg3pp tp_p sel3b o3 vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; 1.2 kohm at 0.7 V, slow_cold
xg3pn tp_p sel3 o3 vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; small, it only helps at the low end
xg3np tp_n sel3b o3d vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xg3nn tp_n sel3 o3d vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

xg4pp tp_p sel4b o4 vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xg4pn tp_p sel4 o4 vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xg4np tp_n sel4b o4d vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xg4nn tp_n sel4 o4d vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

xg5pp tp_p sel5b o5 vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xg5pn tp_p sel5 o5 vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xg5np tp_n sel5b o5d vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xg5nn tp_n sel5 o5d vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

xg6pp tp_p sel6b o6 vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xg6pn tp_p sel6 o6 vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xg6np tp_n sel6b o6d vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xg6nn tp_n sel6 o6d vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* Add wire estimates
cw3 sel3b vss 2f
cw4 sel4b vss 2f
cw5 sel5b vss 2f
cw6 sel6b vss 2f
cwp tp_p vss 5f
cwn tp_n vss 5f

.ends test_mux
