* Detector outputs with the tone off

* Detector core with its base coils, on the real bias, inputs in 50 ohm
xdet in3 in4 in5 in6 b3 g3 b3d g3d b4 g4 b4d g4d b5 g5 b5d g5d b6 g6 b6d g6d
+ o3 o3d o4 o4d o5 o5d o6 o6d idet vcas vdd 0 det_core
xlb3 b3 g3 coil l=0.60n cp=5f
xlb3d b3d g3d coil l=0.60n cp=5f
xlb4 b4 g4 coil l=0.60n cp=5f
xlb4d b4d g4d coil l=0.60n cp=5f
xlb5 b5 g5 coil l=0.60n cp=5f
xlb5d b5d g5d coil l=0.60n cp=5f
xlb6 b6 g6 coil l=0.60n cp=5f
xlb6d b6d g6d coil l=0.60n cp=5f
xbias iref den vb idet vcas vdd 0 bias
rin3 in3 0 50
rin4 in4 0 50
rin5 in5 0 50
rin6 in6 0 50

* Supply, detectors on, reference current from the tester
vdd vdd 0 {vdd}
vden den 0 {vdd}
iref 0 iref dc 100u
riref iref 0 1meg

.control
op
compose outputs values v(o3) v(o3d) v(o4) v(o4d) v(o5) v(o5d) v(o6) v(o6d)
let cm_low_v = vecmin(outputs)
let cm_headroom_v = v(vdd) - vecmax(outputs)
echo "cm_low_v = $&cm_low_v"
echo "cm_headroom_v = $&cm_headroom_v"
.endc

.end
