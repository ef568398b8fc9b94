* ------------------------------------------------------------------------------
* uvov_harness.spice  supplies, drivers and loads around uvov_top
* ------------------------------------------------------------------------------
* A bench gives rail_src (the rail's open-circuit voltage) and en_b (the
* inverted enable) and includes this file.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
rrail   rail_src vdd   1
vvccd   vccd_src 0     {vlogic}
rvccd   vccd_src vccd  10
cvccd   vccd     0     20p
vvref   vref_src 0     {vref}
rvref   vref_src vref  200

* ------------------------------------------------------------------------------
* Clock and enable through kit inverters
* ------------------------------------------------------------------------------
* clock_pulses = 0 runs the clock throughout. A bench stops it after that
* many pulses by setting the parameter after its include of this file, since
* the last definition of a parameter is the one that holds.
.param clock_pulses = 0
vclk    clk_b    0     pulse(0 {vlogic} 0.5u 2n 2n 498n 1u {clock_pulses})
xiclk   clk_b    0 0 vccd vccd clk sky130_fd_sc_hd__inv_1
xien    en_b     0 0 vccd vccd en  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Supervisor and loads
* ------------------------------------------------------------------------------
xtop    vdd 0 vccd vref clk en fault ready uvov_top
cfault  fault    0     50f
cready  ready    0     50f

* XSPICE cuts trtol to 1 once an A device is present, which costs
* three times the time points; the analog tolerance is put back.
.option xtrtol=7

.model uvov_ctrl d_cosim (simulation="$ROOT/build/logic/uvov_ctrl_cosim.so" delay=1p)
.include $ROOT/cells/uvov_core.spice
.include $ROOT/cells/uvov_top.spice
