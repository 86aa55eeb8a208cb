* Spiral coil, Q = 15 at 24.125 GHz
* The kit has no inductor model. Series loss is fixed so that Q is 15 at the
* tone frequency; cp is the estimated winding and underpass capacitance.
.subckt coil a b l=0.5n cp=8f
L1 a m {l}
R1 m b {2*3.14159265*24.125e9*l/15}
C1 a b {cp}
.ends coil
