startup: exploration of the rail-off state
vrail rail_src 0 pwl(0 0  1u {vdd}  30u {vdd}  31u 0  1030u 0)
ven   en_b     0 {vlogic}
.include $ROOT/benches/uvov_harness.spice
.control
set num_threads=1
save v(xtop.xbias.nsrc) v(xtop.nbias) v(xtop.pbias) v(xtop.xbias.kick)
+ v(xtop.xbias.k1) v(xtop.xbias.k2) v(xtop.xbias.k3) v(xtop.xbias.sense) v(vdd) v(vref) v(vccd)
+ v(xtop.xcore.x) v(xtop.xcore.u) v(xtop.xcore.l) v(xtop.xcore.a) v(xtop.xcore.xfol.fd) v(xtop.xcore.xclp.vm)
+ v(xtop.xcore.xdet.dp) v(xtop.xcore.xdet.c) v(xtop.xcore.xdet.ncas) v(xtop.hyst) v(xtop.hyst_n) v(xtop.cal_n) v(xtop.cal)
+ v(xtop.xcore.xdiv.t) v(xtop.bias_ok) v(fault)
+ i(vrail) i(vvref) i(vvccd)
tran 0.2u 1030u
write /tmp/startup/off.raw
meas tran a021 find v(xtop.xbias.nsrc) at=21u
print a021
.endc
.end
