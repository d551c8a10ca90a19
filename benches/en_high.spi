* en follows the supply: the buffer is on
een en 0 vdd 0 1
