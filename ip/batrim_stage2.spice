.subckt batrim_stage2 vdd vss x out vbp vbpc

* common-source device
xn out x vss vss sky130_fd_pr__nfet_01v8_lvt w=88 l=0.15 nf=22 ad=12.76 as=13.92 pd=94.38 ps=102.96
* 22 fingers of 4 um, 220 uA at low vgs, mirror is 2 of them

* cascoded current-source load
xp src vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=220 l=1 nf=22 ad=31.9 as=34.8 pd=226.38 ps=246.96
* 22 units, 220 uA load
xpc out vbpc src vdd sky130_fd_pr__pfet_01v8_lvt w=220 l=0.5 nf=22 ad=31.9 as=34.8 pd=226.38 ps=246.96
* 22 cascode units

* miller compensation
* The bottom plate (c1, metal 3) goes to out because out already carries 3 pF, while its
* substrate parasitic at x would add to C1 and pull p2 down.
xcc mid out sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
* 0.8 pf
xrz x mid vss sky130_fd_pr__res_high_po w=1.41 l=9
* lhp zero above the unity-gain frequency

.ends batrim_stage2
