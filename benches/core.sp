core: UV trip of the drawn core at trim code 64
* ------------------------------------------------------------------------------
* core.sp  UV falling trip of the core alone at code 64
* ------------------------------------------------------------------------------
* The core runs in normal operation at code 64 with the hysteresis state
* held in window, fed by the bias block. The rail falls at 2 mV/us, as in
* the trip bench, through the harness's 1 Ohm source, and the trip is the
* rail where the detector's output crosses half the rail.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vrail   rail_src 0     pwl(0 {vdd} 20u {vdd} 20.1u 3.45 30u 3.45 355u 2.80)
rrail   rail_src vdd   1
vvref   vref_src 0     {vref}
rvref   vref_src vref  200

* ------------------------------------------------------------------------------
* Rail-level controls
* ------------------------------------------------------------------------------
* code 64: the most significant bit set, the rest clear
vcal    cal      0     0
vcaln   cal_n    vdd   0
vhys    hyst     vdd   0
vhysn   hyst_n   0     0
vb6p    tp6      vdd   0
vb6n    tn6      0     0
vrp     tp       0     0
vrn     tn       vdd   0

* ------------------------------------------------------------------------------
* Core and bias
* ------------------------------------------------------------------------------
xbias vdd 0 nbias pbias ncas pcas bias_ok uvov_bias
xcore vdd 0 vref out hyst hyst_n cal cal_n tp6 tp tp tp tp tp tp
+     tn6 tn tn tn tn tn tn nbias pbias ncas pcas uvov_core
* Schmitt gate of the flag, 24 um2 of thick oxide at 2.98 fF/um2, and the
* top's 5 fF of wire
cout  out 0 76f

.include $ROOT/cells/uvov_core.spice
.include $ROOT/cells/uvov_bias.spice

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(out)
tran 20n 355u
meas tran t_trip when v(out)=1.55 cross=1 from=40u
meas tran trip64_v find v(vdd) at=t_trip
print trip64_v
.endc

.end
