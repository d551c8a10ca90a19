.subckt batrim_bias vdd vss iref vbp vbpc

* nfet mirror from iref
xdiode1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua unit, long l
xdiode2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua into vbp
xsinkp2 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkc vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 ua into vbpc

* half-size unit and cascode
xunit drain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half unit at 5 ua
xcasc vbp vbpc drain vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half cascode
xcbias vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ unit drain 0.2 v down

.ends batrim_bias
