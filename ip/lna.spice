* 24 GHz LNA

.subckt lna in out vb vdd vss

* Input DC block and base coil
xcin in nin cap_cmim w=16u l=16u   ; 384 fF, part of the input series resonance
xlb nin vb coil l=0.38n cp=8f   ; tunes out the input capacitance through the switch

* Amplifier
xq1 col vb emit vss npn13G2 Nx=10   ; 0.6 mA a finger, taken from the bias mirror
xle emit vss coil l=0.046n cp=2f   ; sets the real input part, held back for gain at slow_hot

* Load
xlc vdd load coil l=0.27n cp=8f
* Keep the small series resistor in the load branch because it damps the gain peak below the band.
xrs load col vss rsil w=4u l=1.5u   ; about 5 ohm
* The load shunt is rsil, which with its +3100 ppm/K is about 550 ohm at fast_cold and 1.1 kohm
* at slow_hot. It damps the load most where the device is fastest and K is lowest.
xrp vdd col vss rsil w=0.5u l=58u   ; about 810 ohm at tt

* Output match and DC block
xcout col out cap_cmim w=12.5u l=12.5u   ; 234 fF series arm of the L match

* Wire estimates
cw1 nin vss 3f
cw2 col vss 5f
cw3 emit vss 2f
cw4 load vss 2f

* Base wire estimate
* The feed from the bias block lands on the base, so its route loads the input match.
cwvb vb vss 3f

* Supply decoupling
* The package puts about 1 nH in the supply, which is 150 ohm at 24 GHz. Without a
* local RF ground the load coil's current returns through it and S11 moves by 0.2.
xcdec1 vdd vss cap_cmim w=80u l=80u   ; 9.6 pF
xcdec2 vdd vss cap_cmim w=80u l=80u   ; 9.6 pF

.ends lna
