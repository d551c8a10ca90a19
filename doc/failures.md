# Design failures

Each failure met while the schematic was designed, with its cause and its fix. Open ones come last.

## pfet_01v8 left no headroom

The first bias mirror and stage 2 load used pfet_01v8. Its threshold magnitude near 1 V at the
typical corner, and more at sf and 0 C, left no room for a cascode at 1.7 V. Every pfet is now
pfet_01v8_lvt, as the input pair already was.

## False operating point in the block benches

The block benches first held the bias nodes with nodesets at fixed voltages of 1.1 V and 1.0 V,
taken from a 1.8 V run. At sf_cold, with 1.7 V, the operating point settled on a false state. The
nodesets are now written relative to {vdd}.

## Loop gain read from the wrong plot

The Tian probe needs the vectors of two AC runs. After the second `ac` the current plot is the
second run's, and the first run's vectors were no longer found by their plain names. The formula
now names them through their plot (`ac1.v1`, `ac1.i1`).

## Pair in triode at the bottom of the input range

With the pair's n-wells tied to their sources there is no body effect, so Vsg is at its lowest.
At fs_hot, with the lowest pfet threshold and inp at 0.15 V, the sources sat too low and the pair
entered triode against x. The n-wells now go to vdd. Body effect then raises Vsg most at the bottom
of the range, and the pair keeps 0.150 V of source-drain voltage at fs_hot.

## Trim range short of the process spread

The first trim law spanned 0.68 to 1.39 times the core current. A core 30 % low needs 1.43, so
such a part trimmed to -2.7 % before supply and mismatch. The law is now I = Icore (20 + code)/33,
a span of 0.606 to 1.545 in steps of 1/33, with code 13 at exactly the core current.

## Open: trimmed current over temperature

The stretch row for the trimmed current at 0 C and 70 C is missed, 13.6 % at ff_cold and 70 C in
the sign-off run of 2026-12-25. A constant-gm reference follows 1/(un R^2). The electron mobility
falls with temperature and the resistor's own coefficient takes back only part of it, so the
trimmed current grows by about 0.3 % per kelvin. No fix is in the circuit yet. The row is a stretch goal and gates nothing.

## Open: offset sigma above its budget

The offset sigma is 3.1 mV against a budget of 2.5 mV, because degeneration multiplies the
mirror's share by (1 + gm Rs). The row itself is met (10.2 mV for mean magnitude plus three sigma
at fs_hot, against 15 mV).
