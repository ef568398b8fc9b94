* ------------------------------------------------------------------------------
* uvov_lsup.spice  1.8 V to rail level shifter
* ------------------------------------------------------------------------------

.subckt uvov_lsup vdd vss vccd in out out_n

* ------------------------------------------------------------------------------
* Input complement
* ------------------------------------------------------------------------------
* drives one 4 um pull-down, so a unit inverter
xin_n   in_n    in      vss     vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
* twice the NMOS for a balanced trip
xin_p   in_n    in      vccd    vccd sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Cross-coupled stage
* ------------------------------------------------------------------------------
* 4 um pull-downs on 1.62 V gates; 0.6 um needs 75 ns at ss_cold and 5.5 V
xdown   shift_n in      vss     vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xdown_n shift   in_n    vss     vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
* minimum width, L = 1 keeps them weak against the pull-downs at 5.5 V
xup     shift_n shift   vdd     vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42
xup_n   shift   shift_n vdd     vdd  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* 2/4 um, 0.47 ns into 50 fF at ss, -40 C, 2.9 V (inverter delay table)
xout_n  out     shift_n vss     vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xout_p  out     shift_n vdd     vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
* same as the out inverter, so both latch nodes see one load
xoutb_n out_n   shift   vss     vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58
xoutb_p out_n   shift   vdd     vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_in_n    in_n    vss 1f
cw_shift   shift   vss 2f
cw_shift_n shift_n vss 2f

.ends
