.subckt batrim_stage1 vdd vss inp inn vbp x

* 29 ua tail at tt
* less than half the output stage's slew current, so x dips less than 50 mv on a rising step
* l=2 for output resistance, so gm1 sags less as the tail node rises with the input, which the
* bend with mismatch at fs_hot needs
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=8 ad=8.7 as=13.05 pd=62.32 ps=93.48

* 0.85 kohm a side, gm rs near 0.15, the most that holds gm1 above 120 us at ss_hot
* Each side is two strips of 1.7 kohm in parallel, as drawn, because the model adds its head
* resistance once an instance and one strip would misstate the drawn pair.
xrp1 tail source_p vdd sky130_fd_pr__res_high_po w=1.41 l=6.2
xrp2 tail source_p vdd sky130_fd_pr__res_high_po w=1.41 l=6.2
xrn1 tail source_n vdd sky130_fd_pr__res_high_po w=1.41 l=6.2
xrn2 tail source_n vdd sky130_fd_pr__res_high_po w=1.41 l=6.2

* The pair's n-wells go to vdd, not to the sources. Body effect then raises vsg most at the
* bottom of the input range, which keeps the pair saturated against x at fs_hot.
* 60 um2 for offset, l=1.67 for vsg
xpp x inp source_p vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1.67 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xpn diode inn source_n vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1.67 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32

* Bleed into both mirror sides, an eighth to a sixth of a half's current, so the diode side
* keeps conducting while the falling step turns xpn off. More would raise the mirror's gm and
* with it the offset. l=4 keeps their own mismatch off the offset.
xbleedd diode vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xbleedx x vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* mirror, diode on the inn side
* diode within 3 mv of x at inp = 0.15 v at fs_hot, l=1.2 keeps the doublet above 3 w_u,
* 37 um2 a side for the offset
xnd diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=31 l=1.2 nf=4 ad=4.495 as=4.495 pd=32.16 ps=32.16
xnx x diode vss vss sky130_fd_pr__nfet_01v8_lvt w=31 l=1.2 nf=4 ad=4.495 as=4.495 pd=32.16 ps=32.16

.ends batrim_stage1
