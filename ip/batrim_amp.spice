.subckt batrim_amp vdd vss inp inn out t0 t1 t2 t3 t4 ibias en
xref vdd vss t0 t1 t2 t3 t4 iref ibias en batrim_ref
xbias vdd vss iref vbp vbp2 vbpc en batrim_bias
xstage1 vdd vss inp inn vbp x batrim_stage1
xstage2 vdd vss x out vbp2 vbpc batrim_stage2

* estimated wire loads, until the top level is drawn
cwire_iref iref vss 15f
cwire_vbp vbp vss 25f
cwire_vbp2 vbp2 vss 25f
cwire_vbpc vbpc vss 15f
cwire_x x vss 10f
cwire_out out vss 40f
.ends batrim_amp
