* ------------------------------------------------------------------------------
* uvov_clamp.spice  detector-matched diode clamp on a vref tap
* ------------------------------------------------------------------------------

.subckt uvov_clamp a vref vss

* ------------------------------------------------------------------------------
* VM tap
* ------------------------------------------------------------------------------
* vm = 0.251 vref at 32 kOhm, so 1 Iu of clamp current adds 32 mV
xrt vref vm vss sky130_fd_pr__res_high_po w=1.41 l=539.2
xrb vm   vss vss sky130_fd_pr__res_high_po w=1.41 l=180.8

* ------------------------------------------------------------------------------
* Clamp diode
* ------------------------------------------------------------------------------
* one detector unit at 1 Iu, the detector's trip density, 64 um2
xc a a vm vss sky130_fd_pr__nfet_05v0_nvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw1 vm vss 5f

.ends uvov_clamp
