.subckt batrim_stage1 vdd vss inp inn vbp x

* 4 units, 40 uA tail
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* 2.5 kohm each, gm rs near 0.8
xrp tail source_p vdd sky130_fd_pr__res_high_po w=2 l=14.2
xrn tail source_n vdd sky130_fd_pr__res_high_po w=2 l=14.2

* The pair's n-wells go to vdd, not to the sources. Body effect then raises vsg most at the
* bottom of the input range, which keeps the pair saturated against x at fs_hot.
* 60 um2 for offset, l=1 for vsg at 0.15 v
xpp x inp source_p vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xpn diode inn source_n vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58

* mirror, diode on the inn side
* vgs near x, l=1.75 trades offset against the doublet near 95 mhz
xnd diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1.75 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnx x diode vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1.75 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends batrim_stage1
