* Detector core

.subckt det_core in3 in4 in5 in6 b3 g3 b3d g3d b4 g4 b4d g4d b5 g5 b5d g5d b6 g6 b6d g6d o3 o3d o4 o4d o5 o5d o6 o6d idet vcas vdd vss

* lit detector p3
xCin3 in3 b3 cap_cmim w=5u l=5u                 ; 39 fF series arm of the step-up, DC block
xRb3 b3 g3 vss rppd w=1u l=4.55u                ; 1.2 kohm, holds the input at 61 ohm
xCg3 g3 vss cap_cmim w=25.8u l=25.8u            ; 1 pF, RF ground of the shunt arm
xRg3 idet g3 vss rppd w=2u l=0.5u               ; 100 ohm feed, so little of the bases' 1/f current reaches the pair
xQ3a c3 b3 e3 vss npn13G2 Nx=1                  ; four separate instances halve the area mismatch
xQ3b c3 b3 e3 vss npn13G2 Nx=1
xQ3c c3 b3 e3 vss npn13G2 Nx=1
xQ3d c3 b3 e3 vss npn13G2 Nx=1
xRe3 e3 vss vss rppd w=10u l=12.35u             ; 330 ohm, sets 27 uA a device and cuts its mismatch by 2.4; 124 um2 for low 1/f noise
xCe3 e3 vss cap_cmim w=25.8u l=25.8u            ; 1 pF, RF ground of the emitters
xCc3 c3 vss cap_cmim w=14.1u l=14.1u            ; 0.3 pF, shorts the RF collector current
xMc3 d3 vcas c3 vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; wide and 0.5 um long for the least Vgs, so Vce keeps about 0.4 V with the gate on Vbe
xRd3 vdd d3 vss rppd w=6u l=42.44u                ; 1.85 kohm load, 0.2 V drop; 255 um2 for low 1/f noise
xCd3 d3 vss cap_cmim w=14.1u l=14.1u            ; 0.3 pF, first pole of the output filter
xRo3 d3 o3 vss rppd w=2u l=1.28u                ; 200 ohm output filter
xCo3 o3 vss cap_cmim w=18.2u l=18.2u            ; 0.5 pF output filter

* dummy detector p3
xRt3d t3d vss vss rppd w=10u l=1.66u           ; 50 ohm, stands in for the six-port port
xCin3d t3d b3d cap_cmim w=5u l=5u               ; matches Cin3
xRb3d b3d g3d vss rppd w=1u l=4.55u             ; matches Rb3
xCg3d g3d vss cap_cmim w=25.8u l=25.8u          ; matches Cg3
xRg3d idet g3d vss rppd w=2u l=0.5u             ; matches Rg3
xQ3da c3d b3d e3d vss npn13G2 Nx=1              ; matches Q3
xQ3db c3d b3d e3d vss npn13G2 Nx=1
xQ3dc c3d b3d e3d vss npn13G2 Nx=1
xQ3dd c3d b3d e3d vss npn13G2 Nx=1
xRe3d e3d vss vss rppd w=10u l=12.35u               ; matches Re3
xCe3d e3d vss cap_cmim w=25.8u l=25.8u          ; matches Ce3
xCc3d c3d vss cap_cmim w=14.1u l=14.1u          ; matches Cc3
xMc3d d3d vcas c3d vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; matches Mc3
xRd3d vdd d3d vss rppd w=6u l=42.44u              ; matches Rd3
xCd3d d3d vss cap_cmim w=14.1u l=14.1u          ; matches Cd3
xRo3d d3d o3d vss rppd w=2u l=1.28u             ; matches Ro3
xCo3d o3d vss cap_cmim w=18.2u l=18.2u          ; matches Co3

* lit detector p4
xCin4 in4 b4 cap_cmim w=5u l=5u                 ; matches Cin3
xRb4 b4 g4 vss rppd w=1u l=4.55u                ; matches Rb3
xCg4 g4 vss cap_cmim w=25.8u l=25.8u            ; matches Cg3
xRg4 idet g4 vss rppd w=2u l=0.5u               ; matches Rg3
xQ4a c4 b4 e4 vss npn13G2 Nx=1                  ; matches Q3
xQ4b c4 b4 e4 vss npn13G2 Nx=1
xQ4c c4 b4 e4 vss npn13G2 Nx=1
xQ4d c4 b4 e4 vss npn13G2 Nx=1
xRe4 e4 vss vss rppd w=10u l=12.35u                 ; matches Re3
xCe4 e4 vss cap_cmim w=25.8u l=25.8u            ; matches Ce3
xCc4 c4 vss cap_cmim w=14.1u l=14.1u            ; matches Cc3
xMc4 d4 vcas c4 vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; matches Mc3
xRd4 vdd d4 vss rppd w=6u l=42.44u              ; matches Rd3
xCd4 d4 vss cap_cmim w=14.1u l=14.1u            ; matches Cd3
xRo4 d4 o4 vss rppd w=2u l=1.28u                ; matches Ro3
xCo4 o4 vss cap_cmim w=18.2u l=18.2u            ; matches Co3

* dummy detector p4
xRt4d t4d vss vss rppd w=10u l=1.66u           ; 50 ohm, stands in for the six-port port
xCin4d t4d b4d cap_cmim w=5u l=5u               ; matches Cin4
xRb4d b4d g4d vss rppd w=1u l=4.55u             ; matches Rb4
xCg4d g4d vss cap_cmim w=25.8u l=25.8u          ; matches Cg4
xRg4d idet g4d vss rppd w=2u l=0.5u             ; matches Rg4
xQ4da c4d b4d e4d vss npn13G2 Nx=1              ; matches Q4
xQ4db c4d b4d e4d vss npn13G2 Nx=1
xQ4dc c4d b4d e4d vss npn13G2 Nx=1
xQ4dd c4d b4d e4d vss npn13G2 Nx=1
xRe4d e4d vss vss rppd w=10u l=12.35u               ; matches Re4
xCe4d e4d vss cap_cmim w=25.8u l=25.8u          ; matches Ce4
xCc4d c4d vss cap_cmim w=14.1u l=14.1u          ; matches Cc4
xMc4d d4d vcas c4d vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; matches Mc4
xRd4d vdd d4d vss rppd w=6u l=42.44u              ; matches Rd4
xCd4d d4d vss cap_cmim w=14.1u l=14.1u          ; matches Cd4
xRo4d d4d o4d vss rppd w=2u l=1.28u             ; matches Ro4
xCo4d o4d vss cap_cmim w=18.2u l=18.2u          ; matches Co4

* lit detector p5
xCin5 in5 b5 cap_cmim w=5u l=5u                 ; matches Cin3
xRb5 b5 g5 vss rppd w=1u l=4.55u                ; matches Rb3
xCg5 g5 vss cap_cmim w=25.8u l=25.8u            ; matches Cg3
xRg5 idet g5 vss rppd w=2u l=0.5u               ; matches Rg3
xQ5a c5 b5 e5 vss npn13G2 Nx=1                  ; matches Q3
xQ5b c5 b5 e5 vss npn13G2 Nx=1
xQ5c c5 b5 e5 vss npn13G2 Nx=1
xQ5d c5 b5 e5 vss npn13G2 Nx=1
xRe5 e5 vss vss rppd w=10u l=12.35u                 ; matches Re3
xCe5 e5 vss cap_cmim w=25.8u l=25.8u            ; matches Ce3
xCc5 c5 vss cap_cmim w=14.1u l=14.1u            ; matches Cc3
xMc5 d5 vcas c5 vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; matches Mc3
xRd5 vdd d5 vss rppd w=6u l=42.44u              ; matches Rd3
xCd5 d5 vss cap_cmim w=14.1u l=14.1u            ; matches Cd3
xRo5 d5 o5 vss rppd w=2u l=1.28u                ; matches Ro3
xCo5 o5 vss cap_cmim w=18.2u l=18.2u            ; matches Co3

* dummy detector p5
xRt5d t5d vss vss rppd w=10u l=1.66u           ; 50 ohm, stands in for the six-port port
xCin5d t5d b5d cap_cmim w=5u l=5u               ; matches Cin5
xRb5d b5d g5d vss rppd w=1u l=4.55u             ; matches Rb5
xCg5d g5d vss cap_cmim w=25.8u l=25.8u          ; matches Cg5
xRg5d idet g5d vss rppd w=2u l=0.5u             ; matches Rg5
xQ5da c5d b5d e5d vss npn13G2 Nx=1              ; matches Q5
xQ5db c5d b5d e5d vss npn13G2 Nx=1
xQ5dc c5d b5d e5d vss npn13G2 Nx=1
xQ5dd c5d b5d e5d vss npn13G2 Nx=1
xRe5d e5d vss vss rppd w=10u l=12.35u               ; matches Re5
xCe5d e5d vss cap_cmim w=25.8u l=25.8u          ; matches Ce5
xCc5d c5d vss cap_cmim w=14.1u l=14.1u          ; matches Cc5
xMc5d d5d vcas c5d vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; matches Mc5
xRd5d vdd d5d vss rppd w=6u l=42.44u              ; matches Rd5
xCd5d d5d vss cap_cmim w=14.1u l=14.1u          ; matches Cd5
xRo5d d5d o5d vss rppd w=2u l=1.28u             ; matches Ro5
xCo5d o5d vss cap_cmim w=18.2u l=18.2u          ; matches Co5

* lit detector p6
xCin6 in6 b6 cap_cmim w=5u l=5u                 ; matches Cin3
xRb6 b6 g6 vss rppd w=1u l=4.55u                ; matches Rb3
xCg6 g6 vss cap_cmim w=25.8u l=25.8u            ; matches Cg3
xRg6 idet g6 vss rppd w=2u l=0.5u               ; matches Rg3
xQ6a c6 b6 e6 vss npn13G2 Nx=1                  ; matches Q3
xQ6b c6 b6 e6 vss npn13G2 Nx=1
xQ6c c6 b6 e6 vss npn13G2 Nx=1
xQ6d c6 b6 e6 vss npn13G2 Nx=1
xRe6 e6 vss vss rppd w=10u l=12.35u                 ; matches Re3
xCe6 e6 vss cap_cmim w=25.8u l=25.8u            ; matches Ce3
xCc6 c6 vss cap_cmim w=14.1u l=14.1u            ; matches Cc3
xMc6 d6 vcas c6 vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; matches Mc3
xRd6 vdd d6 vss rppd w=6u l=42.44u              ; matches Rd3
xCd6 d6 vss cap_cmim w=14.1u l=14.1u            ; matches Cd3
xRo6 d6 o6 vss rppd w=2u l=1.28u                ; matches Ro3
xCo6 o6 vss cap_cmim w=18.2u l=18.2u            ; matches Co3

* dummy detector p6
xRt6d t6d vss vss rppd w=10u l=1.66u           ; 50 ohm, stands in for the six-port port
xCin6d t6d b6d cap_cmim w=5u l=5u               ; matches Cin6
xRb6d b6d g6d vss rppd w=1u l=4.55u             ; matches Rb6
xCg6d g6d vss cap_cmim w=25.8u l=25.8u          ; matches Cg6
xRg6d idet g6d vss rppd w=2u l=0.5u             ; matches Rg6
xQ6da c6d b6d e6d vss npn13G2 Nx=1              ; matches Q6
xQ6db c6d b6d e6d vss npn13G2 Nx=1
xQ6dc c6d b6d e6d vss npn13G2 Nx=1
xQ6dd c6d b6d e6d vss npn13G2 Nx=1
xRe6d e6d vss vss rppd w=10u l=12.35u               ; matches Re6
xCe6d e6d vss cap_cmim w=25.8u l=25.8u          ; matches Ce6
xCc6d c6d vss cap_cmim w=14.1u l=14.1u          ; matches Cc6
xMc6d d6d vcas c6d vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; matches Mc6
xRd6d vdd d6d vss rppd w=6u l=42.44u              ; matches Rd6
xCd6d d6d vss cap_cmim w=14.1u l=14.1u          ; matches Cd6
xRo6d d6d o6d vss rppd w=2u l=1.28u             ; matches Ro6
xCo6d o6d vss cap_cmim w=18.2u l=18.2u          ; matches Co6

.ends det_core
