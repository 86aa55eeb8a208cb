* Detector array

.subckt det_array in3 in4 in5 in6 o3 o3d o4 o4d o5 o5d o6 o6d idet vcas vdd vss

* Drawn core
xcore in3 in4 in5 in6 b3 g3 b3d g3d b4 g4 b4d g4d b5 g5 b5d g5d b6 g6 b6d g6d
+ o3 o3d o4 o4d o5 o5d o6 o6d idet vcas vdd vss det_core

* Base coils
xLb3 b3 g3 coil l=0.60n cp=5f                   ; shunt arm, tunes out the four bases and the core's 15 fF a base
xLb3d b3d g3d coil l=0.60n cp=5f                ; matches Lb3
xLb4 b4 g4 coil l=0.60n cp=5f
xLb4d b4d g4d coil l=0.60n cp=5f
xLb5 b5 g5 coil l=0.60n cp=5f
xLb5d b5d g5d coil l=0.60n cp=5f
xLb6 b6 g6 coil l=0.60n cp=5f
xLb6d b6d g6d coil l=0.60n cp=5f

* Routes to the coils
Cwb3 b3 vss 3f
Cwg3 g3 vss 3f
Cwb3d b3d vss 3f
Cwg3d g3d vss 3f
Cwb4 b4 vss 3f
Cwg4 g4 vss 3f
Cwb4d b4d vss 3f
Cwg4d g4d vss 3f
Cwb5 b5 vss 3f
Cwg5 g5 vss 3f
Cwb5d b5d vss 3f
Cwg5d g5d vss 3f
Cwb6 b6 vss 3f
Cwg6 g6 vss 3f
Cwb6d b6d vss 3f
Cwg6d g6d vss 3f

* Routes to the mux
Cwo3 o3 vss 5f
Cwo3d o3d vss 5f
Cwo4 o4 vss 5f
Cwo4d o4d vss 5f
Cwo5 o5 vss 5f
Cwo5d o5d vss 5f
Cwo6 o6 vss 5f
Cwo6d o6d vss 5f

.ends det_array
