* Switch loss in the test state

* Switch core with its com coil, test arm on
xsw ant test com sw_test vdd 0 switch_core
xlcom com 0 coil l=0.55n cp=5f
cw3 com 0 5f
vdd vdd 0 {vdd}
vsw sw_test 0 {vdd}

* Ports: test in, com out, antenna in 50 ohm
v1 test 0 dc 0 ac 1 portnum 1 z0 50
v2 com 0 dc 0 ac 0 portnum 2 z0 50
v3 ant 0 dc 0 ac 0 portnum 3 z0 50

.control
sp lin 3 24.0e9 24.25e9 0
let il = -db(s_2_1)
let iso = -db(s_2_3)
let il_db = il[1]
let iso_db = iso[1]
echo "il_db = $&il_db"
echo "iso_db = $&iso_db"
.endc

.end
