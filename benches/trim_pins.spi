* trim pins follow the supply, t0 is the LSB, code 13 is nominal
.param code=13
et0 t0 0 vdd 0 {code - 2*floor(code/2)}
et1 t1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
et2 t2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
et3 t3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
et4 t4 0 vdd 0 {floor(code/16)}
