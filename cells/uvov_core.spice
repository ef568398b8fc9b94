* ------------------------------------------------------------------------------
* uvov_core.spice  divider, follower, clamp and detector
* ------------------------------------------------------------------------------

.subckt uvov_core vdd vss vref out hyst hyst_n cal cal_n
+ trim_p6 trim_p5 trim_p4 trim_p3 trim_p2 trim_p1 trim_p0
+ trim_n6 trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 nbias pbias ncas pcas

xdiv vdd vss vref x u l cal cal_n hyst hyst_n
+    trim_p6 trim_p5 trim_p4 trim_p3 trim_p2 trim_p1 trim_p0
+    trim_n6 trim_n5 trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 uvov_divider
xfol vdd vss u a nbias pbias ncas dcas uvov_follower
xclp a vref vss uvov_clamp
xdet vdd vss a l out hyst hyst_n nbias pbias ncas pcas dcas uvov_detector

.ends uvov_core
