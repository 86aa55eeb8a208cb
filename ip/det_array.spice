* Detector array

.subckt det_array in3 in4 in5 in6 o3 o3d o4 o4d o5 o5d o6 o6d idet vdd vss

* bias reference
xQref idet idet vss vss npn13G2 Nx=1            ; same device as the detectors, 1:1 mirror
* Keep a few uA in the reference when idet is off, so the detector HBTs never
* sit at zero current where the self-heating model stalls.
xRkeep vdd idet vss rppd w=0.5u l=197u          ; 100 kohm, about 5 uA keep-alive
Cwidet idet vss 3f                              ; wire estimate

* lit detector p3
xCin3 in3 b3 cap_cmim w=5u l=5u                 ; 39 fF series arm of the step-up, DC block
xLb3 b3 g3 coil l=0.95n cp=5f                   ; shunt arm, tunes out the base node C
xRb3 b3 g3 vss rppd w=1u l=3.3u                 ; 917 ohm, sets about 620 ohm at the base
xCg3 g3 vss cap_cmim w=25.8u l=25.8u            ; 1 pF, RF ground of the shunt arm
xRg3 idet g3 vss rppd w=0.5u l=3.7u             ; 2 kohm feed, 2 ns with Cg
xQ3 c3 b3 vss vss npn13G2 Nx=1                  ; Nx=1 at 100 uA, well inside its range
xRc3 vdd c3 vss rppd w=2u l=18.3u               ; 2.4 kohm load, 0.25 V drop
xCc3 c3 vss cap_cmim w=14.1u l=14.1u            ; 0.3 pF, shorts the RF collector current
xRo3 c3 o3 vss rppd w=2u l=1.28u                ; 200 ohm output filter
xCo3 o3 vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF output filter
Cwb3 b3 vss 3f                                  ; wire estimate
Cwg3 g3 vss 3f                                  ; wire estimate
Cwc3 c3 vss 3f                                  ; wire estimate

* dummy detector p3
xRt3d t3d vss vss rppd w=10u l=1.66u            ; 50 ohm, stands in for the six-port port
xCin3d t3d b3d cap_cmim w=5u l=5u               ; matches Cin3
xLb3d b3d g3d coil l=0.95n cp=5f                ; matches Lb3
xRb3d b3d g3d vss rppd w=1u l=3.3u              ; matches Rb3
xCg3d g3d vss cap_cmim w=25.8u l=25.8u          ; matches Cg3
xRg3d idet g3d vss rppd w=0.5u l=3.7u           ; matches Rg3
xQ3d c3d b3d vss vss npn13G2 Nx=1               ; matches Q3
xRc3d vdd c3d vss rppd w=2u l=18.3u             ; matches Rc3
xCc3d c3d vss cap_cmim w=14.1u l=14.1u          ; matches Cc3
xRo3d c3d o3d vss rppd w=2u l=1.28u             ; matches Ro3
xCo3d o3d vss cap_cmim w=18.2u l=18.2u          ; matches Co3
Cwb3d b3d vss 3f                                ; wire estimate
Cwg3d g3d vss 3f                                ; wire estimate
Cwc3d c3d vss 3f                                ; wire estimate

* lit detector p4
xCin4 in4 b4 cap_cmim w=5u l=5u                 ; 39 fF series arm of the step-up, DC block
xLb4 b4 g4 coil l=0.95n cp=5f                   ; shunt arm, tunes out the base node C
xRb4 b4 g4 vss rppd w=1u l=3.3u                 ; 917 ohm, sets about 620 ohm at the base
xCg4 g4 vss cap_cmim w=25.8u l=25.8u            ; 1 pF, RF ground of the shunt arm
xRg4 idet g4 vss rppd w=0.5u l=3.7u             ; 2 kohm feed, 2 ns with Cg
xQ4 c4 b4 vss vss npn13G2 Nx=1                  ; Nx=1 at 100 uA, well inside its range
xRc4 vdd c4 vss rppd w=2u l=18.3u               ; 2.4 kohm load, 0.25 V drop
xCc4 c4 vss cap_cmim w=14.1u l=14.1u            ; 0.3 pF, shorts the RF collector current
xRo4 c4 o4 vss rppd w=2u l=1.28u                ; 200 ohm output filter
xCo4 o4 vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF output filter
Cwb4 b4 vss 3f                                  ; wire estimate
Cwg4 g4 vss 3f                                  ; wire estimate
Cwc4 c4 vss 3f                                  ; wire estimate

* dummy detector p4
xRt4d t4d vss vss rppd w=10u l=1.66u            ; 50 ohm, stands in for the six-port port
xCin4d t4d b4d cap_cmim w=5u l=5u               ; matches Cin4
xLb4d b4d g4d coil l=0.95n cp=5f                ; matches Lb4
xRb4d b4d g4d vss rppd w=1u l=3.3u              ; matches Rb4
xCg4d g4d vss cap_cmim w=25.8u l=25.8u          ; matches Cg4
xRg4d idet g4d vss rppd w=0.5u l=3.7u           ; matches Rg4
xQ4d c4d b4d vss vss npn13G2 Nx=1               ; matches Q4
xRc4d vdd c4d vss rppd w=2u l=18.3u             ; matches Rc4
xCc4d c4d vss cap_cmim w=14.1u l=14.1u          ; matches Cc4
xRo4d c4d o4d vss rppd w=2u l=1.28u             ; matches Ro4
xCo4d o4d vss cap_cmim w=18.2u l=18.2u          ; matches Co4
Cwb4d b4d vss 3f                                ; wire estimate
Cwg4d g4d vss 3f                                ; wire estimate
Cwc4d c4d vss 3f                                ; wire estimate

* lit detector p5
xCin5 in5 b5 cap_cmim w=5u l=5u                 ; 39 fF series arm of the step-up, DC block
xLb5 b5 g5 coil l=0.95n cp=5f                   ; shunt arm, tunes out the base node C
xRb5 b5 g5 vss rppd w=1u l=3.3u                 ; 917 ohm, sets about 620 ohm at the base
xCg5 g5 vss cap_cmim w=25.8u l=25.8u            ; 1 pF, RF ground of the shunt arm
xRg5 idet g5 vss rppd w=0.5u l=3.7u             ; 2 kohm feed, 2 ns with Cg
xQ5 c5 b5 vss vss npn13G2 Nx=1                  ; Nx=1 at 100 uA, well inside its range
xRc5 vdd c5 vss rppd w=2u l=18.3u               ; 2.4 kohm load, 0.25 V drop
xCc5 c5 vss cap_cmim w=14.1u l=14.1u            ; 0.3 pF, shorts the RF collector current
xRo5 c5 o5 vss rppd w=2u l=1.28u                ; 200 ohm output filter
xCo5 o5 vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF output filter
Cwb5 b5 vss 3f                                  ; wire estimate
Cwg5 g5 vss 3f                                  ; wire estimate
Cwc5 c5 vss 3f                                  ; wire estimate

* dummy detector p5
xRt5d t5d vss vss rppd w=10u l=1.66u            ; 50 ohm, stands in for the six-port port
xCin5d t5d b5d cap_cmim w=5u l=5u               ; matches Cin5
xLb5d b5d g5d coil l=0.95n cp=5f                ; matches Lb5
xRb5d b5d g5d vss rppd w=1u l=3.3u              ; matches Rb5
xCg5d g5d vss cap_cmim w=25.8u l=25.8u          ; matches Cg5
xRg5d idet g5d vss rppd w=0.5u l=3.7u           ; matches Rg5
xQ5d c5d b5d vss vss npn13G2 Nx=1               ; matches Q5
xRc5d vdd c5d vss rppd w=2u l=18.3u             ; matches Rc5
xCc5d c5d vss cap_cmim w=14.1u l=14.1u          ; matches Cc5
xRo5d c5d o5d vss rppd w=2u l=1.28u             ; matches Ro5
xCo5d o5d vss cap_cmim w=18.2u l=18.2u          ; matches Co5
Cwb5d b5d vss 3f                                ; wire estimate
Cwg5d g5d vss 3f                                ; wire estimate
Cwc5d c5d vss 3f                                ; wire estimate

* lit detector p6
xCin6 in6 b6 cap_cmim w=5u l=5u                 ; 39 fF series arm of the step-up, DC block
xLb6 b6 g6 coil l=0.95n cp=5f                   ; shunt arm, tunes out the base node C
xRb6 b6 g6 vss rppd w=1u l=3.3u                 ; 917 ohm, sets about 620 ohm at the base
xCg6 g6 vss cap_cmim w=25.8u l=25.8u            ; 1 pF, RF ground of the shunt arm
xRg6 idet g6 vss rppd w=0.5u l=3.7u             ; 2 kohm feed, 2 ns with Cg
xQ6 c6 b6 vss vss npn13G2 Nx=1                  ; Nx=1 at 100 uA, well inside its range
xRc6 vdd c6 vss rppd w=2u l=18.3u               ; 2.4 kohm load, 0.25 V drop
xCc6 c6 vss cap_cmim w=14.1u l=14.1u            ; 0.3 pF, shorts the RF collector current
xRo6 c6 o6 vss rppd w=2u l=1.28u                ; 200 ohm output filter
xCo6 o6 vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF output filter
Cwb6 b6 vss 3f                                  ; wire estimate
Cwg6 g6 vss 3f                                  ; wire estimate
Cwc6 c6 vss 3f                                  ; wire estimate

* dummy detector p6
xRt6d t6d vss vss rppd w=10u l=1.66u            ; 50 ohm, stands in for the six-port port
xCin6d t6d b6d cap_cmim w=5u l=5u               ; matches Cin6
xLb6d b6d g6d coil l=0.95n cp=5f                ; matches Lb6
xRb6d b6d g6d vss rppd w=1u l=3.3u              ; matches Rb6
xCg6d g6d vss cap_cmim w=25.8u l=25.8u          ; matches Cg6
xRg6d idet g6d vss rppd w=0.5u l=3.7u           ; matches Rg6
xQ6d c6d b6d vss vss npn13G2 Nx=1               ; matches Q6
xRc6d vdd c6d vss rppd w=2u l=18.3u             ; matches Rc6
xCc6d c6d vss cap_cmim w=14.1u l=14.1u          ; matches Cc6
xRo6d c6d o6d vss rppd w=2u l=1.28u             ; matches Ro6
xCo6d o6d vss cap_cmim w=18.2u l=18.2u          ; matches Co6
Cwb6d b6d vss 3f                                ; wire estimate
Cwg6d g6d vss 3f                                ; wire estimate
Cwc6d c6d vss 3f                                ; wire estimate

* route to the mux, wire estimates
Cwo3 o3 vss 5f
Cwo3d o3d vss 5f
Cwo4 o4 vss 5f
Cwo4d o4d vss 5f
Cwo5 o5 vss 5f
Cwo5d o5d vss 5f
Cwo6 o6 vss 5f
Cwo6d o6d vss 5f

.ends det_array
