.subckt batrim_stage2 vdd vss x out vbp vbpc

* common-source device
* 22 fingers of 8 um, x near 0.55 v at 220 ua
xn out x vss vss sky130_fd_pr__nfet_01v8_lvt w=176 l=0.35 nf=22 ad=25.52 as=27.84 pd=182.38 ps=198.96

* cascoded current-source load
* 22 units, 220 ua load
xp src vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=220 l=1 nf=22 ad=31.9 as=34.8 pd=226.38 ps=246.96
* 22 cascode units
xpc out vbpc src vdd sky130_fd_pr__pfet_01v8_lvt w=220 l=0.5 nf=22 ad=31.9 as=34.8 pd=226.38 ps=246.96

* miller compensation
* The bottom plate (c1, metal 3) goes to out, which already carries the 3 pf load. Its
* substrate parasitic at x would add to C1 and pull p2 down.
* 0.65 pf, 0.78 pf with the gate-drain cap
xcc mid out sky130_fd_pr__cap_mim_m3_1 w=17.9 l=17.9
* 1.13 kohm, lhp zero near 8 w_u
xrz x mid vss sky130_fd_pr__res_high_po w=1.41 l=3.7

.ends batrim_stage2
