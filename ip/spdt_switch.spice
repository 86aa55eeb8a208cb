* Antenna and test SPDT

.subckt spdt_switch ant test com sw_test vdd vss

* Drawn core
xcore ant test com sw_test vdd vss switch_core

* Common-node coil
* The coil tunes out the drain capacitance at com and also holds com at 0 V DC.
xlcom com vss coil l=0.55n cp=5f

* Route to the coil and the LNA
cw3 com vss 5f

.ends spdt_switch
