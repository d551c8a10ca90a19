.subckt batrim vdd vss inp out t0 t1 t2 t3 t4 ibias
xamp vdd vss inp out out t0 t1 t2 t3 t4 ibias batrim_amp
.ends batrim
