* Reflectometer LNA top

.subckt azo_top rfin rfout tone iref sw_test det_en sel3 sel4 sel5 sel6 tp_p tp_n vdd vss

* Place the test path and bias
* The calibration decks place these five blocks first and in this order, so a
* mismatch seed draws the same devices in both.
xsixport tone dut p3 p4 p5 p6 vss sixport
xswitch rfin dut com sw_test_buf vdd vss spdt_switch
xdet p3 p4 p5 p6 o3 o3d o4 o4d o5 o5d o6 o6d idet vcas vdd vss det_array
xmux o3 o3d o4 o4d o5 o5d o6 o6d sel3_buf sel4_buf sel5_buf sel6_buf tp_p tp_n vdd vss test_mux
xbias iref det_en_buf vb idet vcas vdd vss bias

* Place the receive path
xlna com rfout vb vdd vss lna

* Buffer the controls
xbuf_sw sw_test_buf sw_test vdd vss sg13g2_buf_4
xbuf_det det_en_buf det_en vdd vss sg13g2_buf_4
xbuf_sel3 sel3_buf sel3 vdd vss sg13g2_buf_4
xbuf_sel4 sel4_buf sel4 vdd vss sg13g2_buf_4
xbuf_sel5 sel5_buf sel5 vdd vss sg13g2_buf_4
xbuf_sel6 sel6_buf sel6 vdd vss sg13g2_buf_4

* The test path and the LNA carry their own port and route wire estimates inside
* sixport, spdt_switch, det_array and lna, so that the calibration and reference
* netlists, which have no top, see the same loading.

* Add wire estimates on bias and controls
cw_idet idet vss 5f
cw_vcas vcas vss 5f
cw_sw sw_test_buf vss 8f
cw_det det_en_buf vss 5f
cw_sel3 sel3_buf vss 5f
cw_sel4 sel4_buf vss 5f
cw_sel5 sel5_buf vss 5f
cw_sel6 sel6_buf vss 5f

.ends azo_top
