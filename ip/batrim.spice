.subckt batrim vdd vss inp out t0 t1 t2 t3 t4 ibias en
xamp vdd vss inp out out t0 t1 t2 t3 t4 ibias en batrim_amp
.ends batrim
