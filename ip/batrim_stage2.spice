.subckt batrim_stage2 vdd vss x out vbp2 vbpc

* common-source device
* 64 fingers of 8.5 um. The width holds x about 37 mv lower than 272 um would at fs_hot, which
* the pair needs as drain margin at inp = 0.15 v.
xn out x vss vss sky130_fd_pr__nfet_01v8_lvt w=544 l=0.35 nf=64 ad=78.88 as=81.345 pd=562.56 ps=580.14

* cascoded current-source load
* 25 units, 250 ua load, nearly ten times the tail for the rising step
xp src vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=25 ad=37.7 as=37.7 pd=267.54 ps=267.54
* 25 cascode units
xpc out vbpc src vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=0.5 nf=25 ad=37.7 as=37.7 pd=267.54 ps=267.54

* miller compensation
* The bottom plate (c1, metal 3) goes to out, which already carries the 3 pf load. Its
* substrate parasitic at x would add to C1 and pull p2 down.
* 0.53 pf, 0.65 to 0.77 pf over the corners with the common-source device's gate-drain cap
xcc mid out sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
* 2.2 kohm, lhp zero near 3 w_u, which damps the recovery from slewing
xrz x mid vss sky130_fd_pr__res_high_po w=1.41 l=7.8

.ends batrim_stage2
