.subckt batrim_bias vdd vss iref vbp vbp2 vbpc en

* cascoded nfet mirror from iref
xrd1 iref rd1 vss sky130_fd_pr__res_high_po w=0.69 l=12.95 $ cascode drop, about 0.2 v, three strips as drawn
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.69 l=12.95
xrd3 rd2 gate vss sky130_fd_pr__res_high_po w=0.69 l=12.95
xcin gate iref tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=2.32 pd=34.32 ps=17.16 $ cascode, 0.6 ua/sq, a finger over each unit
xdiode1 tail gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua unit, long l
xdiode2 tail gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode3 tail gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode4 tail gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 10 ua into vbp
xcp vbp iref sinkp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=2.32 pd=34.32 ps=17.16
xsinkp1 sinkp gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp2 sinkp gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp3 sinkp gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp4 sinkp gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 10 ua into vbp2, the same four sinks as vbp's
xcp2 vbp2 iref sinkp2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=2.32 pd=34.32 ps=17.16
xsinkp2a sinkp2 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp2b sinkp2 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp2c sinkp2 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp2d sinkp2 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 2.5 ua into vbpc
xcc vbpc iref sinkc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsinkc sinkc gate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one unit with its cascode
xunit drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the unit itself
xcasc vbp vbpc drain vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=2 ad=5.22 as=2.61 pd=37.16 ps=18.58 $ wider against dibl, in two fingers

* Stage 2's load has its own diode, so the tail's kick on vbp at every step stays in stage 1.
* It is the load's own unit at the load's current, which the 25 load units copy by count at every
* corner. The two diodes spread the load's current over the tail's by 3.9 % sigma at tt (40
* mismatch samples), each about half of it, so a second unit here would cost 10 ua and, by the
* same split, narrow the spread only to about 3.4 %.
xunit2 drain2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasc2 vbp2 vbpc drain2 vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=2 ad=5.22 as=2.61 pd=37.16 ps=18.58

* vbpc diode
xcbias vbpc vbpc cbsrc vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit drain 0.2 v down
xcbiasen cbsrc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=7 ad=9.94 as=9.94 pd=70.9 ps=70.9 $ off until vbp falls, so vbpc rises from low once iref is back, 4 to 6 mv drop, fingers narrower than the 10 um units

* vbpc held to vdd
* Out swings 0.6 v on the gate-drain capacitance of the output cascode, and the 2.5 ua diode
* alone restores vbpc in tens of ns, a tail of about 0.5 mv after each step. 300 um2 of gate,
* 0.9 to 2.2 pf over the corners.
xcdec vdd vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=6 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74

* power-down: en low turns the tail and the output load off and keeps the cascodes conducting
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard vt against leakage
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffvbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vbp to vdd in tens of ns, a small supply spike
xoffvbp2 vbp2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the 250 ua load off with the tail
xoffvbpc vbpc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vbpc low, so the cascodes conduct when iref returns, slow against the spike from xcdec
xoffgate gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks off at once, not by leakage

.ends batrim_bias
