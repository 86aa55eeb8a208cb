* Six-port reflectometer

.subckt sixport tone dut p3 p4 p5 p6 vss

* input pad, 4 dB
* The pads use wide, short rppd because rsil drifts by about 3000 ppm/K and
* moved the port levels by 3 dB over the corners.
xRpad1 tone vss vss rppd w=3u l=2.27u           ; 219 ohm shunt, sets the tone match
xRpad2 tone h1 vss rppd w=20u l=1.59u           ; 24 ohm series
xRpad3 h1 vss vss rppd w=3u l=2.27u             ; 219 ohm shunt

* branch-line hybrid
* Each quarter-wave arm is a pi of one coil and two node caps, so every node
* carries the caps of a 35 ohm and a 50 ohm arm less the two coil cp.
xLhyb1 h1 h2 coil l=233p cp=5f                  ; 35 ohm arm, L = Z/w
xLhyb2 h4 h3 coil l=233p cp=5f                  ; 35 ohm arm
xLhyb3 h1 h4 coil l=330p cp=5f                  ; 50 ohm arm
xLhyb4 h2 h3 coil l=330p cp=5f                  ; 50 ohm arm
xChyb1 h1 vss cap_cmim w=14.2u l=14.2u          ; 306 fF node cap
xChyb2 h2 vss cap_cmim w=14.2u l=14.2u          ; 306 fF node cap
xChyb3 h3 vss cap_cmim w=14.2u l=14.2u          ; 306 fF node cap
xChyb4 h4 vss cap_cmim w=14.2u l=14.2u          ; 306 fF node cap
xRiso h4 vss vss rppd w=10u l=1.66u             ; 50 ohm isolated-port load

* reference arm, 17 dB to p3
xRref1 h3 vss vss rppd w=10u l=2.29u            ; 66 ohm shunt
xRref2 h3 p3 vss rppd w=4u l=2.41u              ; 174 ohm series
xRref3 p3 vss vss rppd w=10u l=2.29u            ; 66 ohm shunt

* line pad, 8 dB
xRline1 h2 vss vss rppd w=5u l=1.96u            ; 116 ohm shunt
xRline2 h2 n6 vss rppd w=10u l=1.78u            ; 53 ohm series
xRline3 n6 vss vss rppd w=5u l=1.96u            ; 116 ohm shunt

* tapped line toward dut
* p4 and p5 sit on the line itself. Their 50 ohm loads give the loss that
* spreads |q| from 1.3 at p4 to 2.5 at p6, and each section turns q by 120 deg.
xRtap6 n6 p6 vss rppd w=10u l=2.27u             ; 66 ohm tap, levels p6 with p4 and p5
xCn6 n6 vss cap_cmim w=13.3u l=13.3u            ; 267 fF section shunt
xL65 n6 p5 coil l=111p cp=5f                    ; first 60 deg section
xCn5 p5 vss cap_cmim w=11.8u l=11.8u            ; 210 fF section shunt
xL54 p5 p4 coil l=70p cp=5f                     ; second 60 deg section, short because p5 loads it
xCn4 p4 vss cap_cmim w=18.6u l=18.6u            ; 520 fF section shunt
xL4d p4 dut coil l=170p cp=5f                   ; output section, sets the q4 angle
xCdut dut vss cap_cmim w=11.8u l=11.8u          ; 212 fF, matches dut to about 50 ohm

* wire estimates
Cw1 h1 vss 3f
Cw2 h2 vss 3f
Cw3 h3 vss 3f
Cw4 h4 vss 3f
Cw5 n6 vss 3f
Cw6 p5 vss 3f
Cw7 p4 vss 3f
Cw8 dut vss 3f

.ends sixport
