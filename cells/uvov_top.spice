* ------------------------------------------------------------------------------
* uvov_top.spice  UV/OV supervisor with bias, flag and logic
* ------------------------------------------------------------------------------
* The logic runs through d_cosim. Its bridges meet the analog side only at
* kit 1.8 V inverters, so no ideal source stands between blocks. The deck
* gives the model uvov_ctrl, since the library's path is the project's.

.subckt uvov_top vdd vss vccd vref clk en fault ready

* ------------------------------------------------------------------------------
* Analog core and bias
* ------------------------------------------------------------------------------
xcore vdd vss vref out hyst hyst_n cal cal_n
+     trim_p6 trim_p5 trim_p4 trim_p3 trim_p2 trim_p1 trim_p0
+     trim_n6 trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 nbias pbias ncas pcas uvov_core
xbias vdd vss nbias pbias ncas pcas bias_ok uvov_bias

* ------------------------------------------------------------------------------
* Flag
* ------------------------------------------------------------------------------
xflag vdd vss vccd out hold ready_r in_window hyst hyst_n det fault bias_ok rail_ok search_ok uvov_flag

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
abin  [clk en det search_ok] [clk_d en_d det_d search_d] logic_in
aout  [ready_d hold_d cal_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+     [ready_a hold_a cal_a trim6_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a] logic_out
actrl [search_d det_d en_d clk_d]
+     [ready_d hold_d cal_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] uvov_ctrl

.model logic_in  adc_bridge (in_low=0.7 in_high=1.1 rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge (out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=2n t_fall=2n)

* ------------------------------------------------------------------------------
* Kit inverters, 1.8 V
* ------------------------------------------------------------------------------
* One inversion each, so the shifters' polarities are swapped below.
xit6 trim6_a vss vss vccd vccd trim6_b sky130_fd_sc_hd__inv_1
xit5 trim5_a vss vss vccd vccd trim5_b sky130_fd_sc_hd__inv_1
xit4 trim4_a vss vss vccd vccd trim4_b sky130_fd_sc_hd__inv_1
xit3 trim3_a vss vss vccd vccd trim3_b sky130_fd_sc_hd__inv_1
xit2 trim2_a vss vss vccd vccd trim2_b sky130_fd_sc_hd__inv_1
xit1 trim1_a vss vss vccd vccd trim1_b sky130_fd_sc_hd__inv_1
xit0 trim0_a vss vss vccd vccd trim0_b sky130_fd_sc_hd__inv_1
xic  cal_a   vss vss vccd vccd cal_b   sky130_fd_sc_hd__inv_1
xih  hold_a  vss vss vccd vccd hold_b  sky130_fd_sc_hd__inv_1
xir1 ready_a vss vss vccd vccd ready_b sky130_fd_sc_hd__inv_1
xir2 ready_b vss vss vccd vccd ready_r sky130_fd_sc_hd__inv_1
xir3 ready_r vss vss vccd vccd ready_c sky130_fd_sc_hd__inv_1
xir4 ready_c vss vss vccd vccd ready   sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Level shifters to the rail
* ------------------------------------------------------------------------------
xls6 vdd vss vccd trim6_b trim_n6 trim_p6 uvov_lsup
xls5 vdd vss vccd trim5_b trim_n5 trim_p5 uvov_lsup
xls4 vdd vss vccd trim4_b trim_n4 trim_p4 uvov_lsup
xls3 vdd vss vccd trim3_b trim_n3 trim_p3 uvov_lsup
xls2 vdd vss vccd trim2_b trim_n2 trim_p2 uvov_lsup
xls1 vdd vss vccd trim1_b trim_n1 trim_p1 uvov_lsup
xls0 vdd vss vccd trim0_b trim_n0 trim_p0 uvov_lsup
xlsc vdd vss vccd cal_b   cal_n   cal     uvov_lsup
xlsh vdd vss vccd hold_b  hold_n  hold    uvov_lsup

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw1 out      vss 5f
cw2 hyst     vss 20f
cw3 hyst_n   vss 20f
cw4 cal      vss 10f
cw5 cal_n    vss 10f
cw6 det      vss 5f

.ends uvov_top
