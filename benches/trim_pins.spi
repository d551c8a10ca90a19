* trim pins follow the supply, and so does en
.include trim_code.spi
et0 t0 0 vdd 0 {b0}
et1 t1 0 vdd 0 {b1}
et2 t2 0 vdd 0 {b2}
et3 t3 0 vdd 0 {b3}
et4 t4 0 vdd 0 {b4}
.include en_high.spi
