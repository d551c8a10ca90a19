# Model settling: the mirror's logarithmic charge and stage 1's knee

This record holds the tenth recorded attempt to bring the Verilog-A model within 15 % of the
transistors' settling time (row model_settle). Two large-signal terms of stage 1 that the ninth
attempt found short at sf_cold are carried by their own laws. The mirror's late charge follows the
diode's logarithmic law instead of a straight line, and stage 1's static current has a knee for
each sign, fitted to stage 1's own sweep along each edge's inputs. The model before it is the model
of commit 716068a (stage2_threshold.md), run on the circuit with stage 2's load on its own bias line
vbp2 at commit 193a18a.

## Cause

The bias line vbp2 removed a slow tail from the transistors' edges, most of all from the rising
edge, which at sf_cold and ss_hot now settles 7.7 and 7.8 ns sooner than in the runs of
stage2_threshold.md. The model's edges did not move, so at 193a18a both corners miss, sf_cold on
the falling edge and ss_hot on the rising one.

| Corner | Rising settling, model / transistors | Falling settling, model / transistors | Worse edge error |
|---|---|---|---|
| sf_cold | 47.0 / 43.6 ns | 39.1 / 31.8 ns | 23.0 %, falling |
| ss_hot | 41.7 / 34.3 ns | 35.0 / 31.0 ns | 21.7 %, rising |

The figures are from `signoff sim signoff/batrim.toml model --corner sf_cold,ss_hot --samples 0
-j 2` at commit 193a18a (2026-12-26). The ninth attempt had found the falling edge's remainder in
stage 1 (stage2_threshold.md, What is left). From 14 to 34 ns after the falling edge stage 1 gives
45.6 fC into x beyond its static curve where the linear lag term gives 24.5 fC. The diode node
moves 82 mV down on the falling edge's inputs and 32 mV up on the rising edge's, so the diode
side follows a near-logarithmic law and its charge on the falling edge is about 1.9 times the
linear term's. Stage 1's static current also has a sharper knee than tanh, 8 to 10 % more current
at vd of -135 to -230 mV.

## Model

The Verilog-A at commit 20d2cc0 differs from 716068a in stage 1's current and in its lag term.
Each current leaves its node.

| Term | Node | Current |
|---|---|---|
| Stage 1 | x | i1 = Imax tanh(z + k z^3), with z = gm1 vd / Imax and vd = v(inp) - v(inn) + vos |
| Stage 1 lags | x | -d(tm id0 ln(1 + i1 / (2 id0)) + tp i1)/dt |

Imax and k are taken for the sign of vd (imax_rise and knee_rise for a positive vd, imax_fall and
knee_fall for a negative one). Both switch where z is zero, so i1 and its slope stay continuous.
The curve has the slope gm1 at the origin and reaches Imax at the ends.

The diode side carries half of i1, and its node holds a charge that reaches x late. For a diode in
weak or moderate inversion that charge is logarithmic in the diode side's current. The charge
tm id0 ln(1 + i1 / (2 id0)) is tm i1 / 2 for a small i1, exactly the term of the ninth attempt, so
the small-signal loop, the fold tf and the model's loop figures are unchanged. On the falling edge
the diode side falls towards its bleed and the charge grows without bound as i1 / 2 approaches
-id0, and on the rising edge it grows more slowly than the line. id0 must exceed imax_fall / 2,
which the fit ensures. The pair's lag tp stays linear.

## Measurements

Both laws come from stage 1 at the run's corner, with its own reference and bias and x held at vx0.

The mirror deck, which already drives a current into the diode node of a copy of stage 1 at the
follower's operating point, also reads the diode node there and with the inputs of each edge
(inp at 0.75 V and inn at 0.15 V, then the reverse). The diode side then gains imax_rise / 2 and
loses imax_fall / 2. For the law ln(1 + i1 / (2 id0)) the ratio of the two sags depends on id0
alone, and id0 is solved from it. A sag ratio at or above the linear law's, or sags that do not
move up and down, fail the bench.

The sweep deck runs stage 1 into the held x along each edge's inputs, with the upper input held
(inp at 0.75 V on the rising edge, 0.15 V on the falling one) and inn swept in 10 mV steps from
50 mV past it to the other level. The runs below swept in 2 mV steps, which made the model bench
and its planted fault take minutes longer at every corner. The 10 mV steps give the same knees to
the printed digit and the same settling figures at the five corners (`signoff sim
signoff/batrim.toml model --corner tt,ss_hot,sf_cold,ff_cold,fs_hot --samples 0`, 2026-12-26, run
on the tree after commit 4720a28 with the step changed). Those are the inputs stage 1 sees while out slews. The knee k of
each sign is the one that brings the model's static curve, with its own gm1, vos and Imax, closest
to the swept current in the RMS sense. The sweep's current at the far end must lie within 2 % of
the limit that the operating-point run gives, and a knee that bends the law back within the sweep
fails the bench.

| Corner | Diode node, rising / falling inputs | id0 | imax_fall / 2 | Charge at the limit over the linear term, rising / falling | k, rising / falling | Fit error, rising / falling |
|---|---|---|---|---|---|---|
| tt | +35.6 / -93.5 mV | 18.53 uA | 14.40 uA | 0.74 / 1.93 | 0.122 / 0.254 | 0.46 / 0.88 % |
| ss_hot | +38.5 / -101.9 mV | 17.72 uA | 13.85 uA | 0.74 / 1.95 | 0.118 / 0.239 | 0.40 / 0.76 % |
| sf_cold | +31.7 / -81.6 mV | 14.15 uA | 10.86 uA | 0.74 / 1.90 | 0.039 / 0.216 | 0.80 / 0.91 % |
| ff_cold | +34.6 / -90.3 mV | 21.06 uA | 16.30 uA | 0.74 / 1.92 | 0.141 / 0.287 | 0.49 / 0.96 % |
| fs_hot | +43.0 / -111.5 mV | 27.62 uA | 21.32 uA | 0.74 / 1.91 | 0.205 / 0.282 | 0.15 / 0.44 % |

The fit error is the RMS difference in percent of Imax. The falling knee is the sharper at every
corner, as the ninth attempt's sweep had shown at sf_cold.

## Runs

The model bench at commit 20d2cc0 (`signoff sim signoff/batrim.toml model --corner
tt,ss_hot,sf_cold,ff_cold,fs_hot --samples 0 -j 2 --out build/signoff/mirror_law`, 2026-12-26)
against the same bench at commit 193a18a (sf_cold and ss_hot as in Cause, tt, ff_cold and fs_hot
in two further runs of `signoff sim signoff/batrim.toml model --samples 0`, with `--corner tt` and
`--corner ff_cold,fs_hot`, on an export of that commit with the same GDS, 2026-12-26). The
transistors' figures are the same in both.

| Corner | Model | Worse edge error | Rising settling, model / transistors | Falling settling, model / transistors | Rising overshoot, model / transistors | Falling overshoot, model / transistors |
|---|---|---|---|---|---|---|
| tt | 193a18a | 2.7 % | 37.4 / 36.6 ns | 31.2 / 32.1 ns | 4.02 / 2.61 mV | 0.37 / 3.19 mV |
| tt | 20d2cc0 | 7.4 % | 36.8 / 36.6 ns | 29.7 / 32.1 ns | 3.81 / 2.61 mV | 0.47 / 3.19 mV |
| ss_hot | 193a18a | 21.7 % | 41.7 / 34.3 ns | 35.0 / 31.0 ns | 1.34 / 0.092 mV | 0.007 / 0 mV |
| ss_hot | 20d2cc0 | 19.2 % | 40.9 / 34.3 ns | 32.8 / 31.0 ns | 1.19 / 0.092 mV | 0.007 / 0 mV |
| sf_cold | 193a18a | 23.0 % | 47.0 / 43.6 ns | 39.1 / 31.8 ns | 0.65 / 0.029 mV | 0.008 / 0.154 mV |
| sf_cold | 20d2cc0 | 15.5 % | 45.9 / 43.6 ns | 36.7 / 31.8 ns | 0.42 / 0.029 mV | 0.010 / 0.154 mV |
| ff_cold | 193a18a | 10.4 % | 30.5 / 34.1 ns | 26.8 / 26.6 ns | 7.91 / 7.03 mV | 1.67 / 8.41 mV |
| ff_cold | 20d2cc0 | 12.0 % | 30.0 / 34.1 ns | 24.9 / 26.6 ns | 7.87 / 7.03 mV | 2.60 / 8.41 mV |
| fs_hot | 193a18a | 4.9 % | 30.7 / 31.9 ns | 24.7 / 26.0 ns | 13.4 / 11.7 mV | 1.84 / 5.35 mV |
| fs_hot | 20d2cc0 | 11.9 % | 30.4 / 31.9 ns | 22.9 / 26.0 ns | 15.2 / 11.7 mV | 2.60 / 5.35 mV |

The model's loop (`signoff sim signoff/batrim.toml model_loop --corner tt,ss_hot,sf_cold,ff_cold,fs_hot
--samples 0 -j 2 --out build/signoff/mirror_law_loop`, 2026-12-26, commit 20d2cc0) gives 29.6,
24.6, 23.9, 36.6 and 36.4 MHz and 64.7, 67.0, 67.6, 62.1 and 61.4 deg in the order of the table,
all above 55 deg. Both laws reduce to the terms of the ninth attempt at small signal, so the loop
does not see them, and the figures lie within 0.1 MHz and 0.1 deg of those in stage2_threshold.md.

The worst corner moved from 23.0 % (sf_cold) to 19.2 % (ss_hot), and no corner that was within 15 %
left it, so the model of 20d2cc0 is kept. The row is still missed at ss_hot on the rising edge and
at sf_cold on the falling edge, there by 0.5 percentage points. Both laws shorten the falling edge
at every corner, by 1.5 to 2.4 ns. At sf_cold that is what was missing, and at tt, ff_cold and
fs_hot the model's falling edge now ends 1.7 to 3.1 ns ahead of the transistors'. The rising edge,
which the logarithmic charge makes 26 % lighter at the limit and the knee slightly faster, moved by
0.3 to 1.1 ns only. It sets the worst corner because the vbp2 line shortened the transistors' rising
edge and nothing in the model followed.

## What is left

Stage 1's transconductance moves with the common mode of its inputs, and the model's gm1 does
not. The sweeps of this record give the slope of stage 1's current at the zero current of each
edge's sweep, which lies at the common mode where that edge settles (0.15 V after the falling edge,
0.75 V after the rising one). Against gm1 measured at the follower's operating point (0.45 V):

| Corner | gm1 at 0.45 V | Slope at 0.15 V | Slope at 0.75 V |
|---|---|---|---|
| tt | 142.6 uS | +3.8 % | -4.9 % |
| ss_hot | 127.4 uS | +3.3 % | -5.6 % |
| sf_cold | 125.2 uS | +4.6 % | -11.0 % |
| ff_cold | 164.5 uS | +4.1 % | -4.8 % |
| fs_hot | 161.3 uS | -4.1 % | -4.3 % |

Except at fs_hot, the transistors' loop therefore ends the falling edge with more gain than the
model's and the rising edge with less, which matches the model's faster, overshooting end of the
rising edge at sf_cold and ss_hot (0.42 and 1.19 mV against 0.029 and 0.092 mV) and its slower end
of the falling edge at sf_cold. The slopes were read from the run folders of
build/signoff/mirror_law (2026-12-26, commit 20d2cc0). The sweep holds x and out at their operating
levels, so the slope at each end leaves out x's and out's own shift at that end.

A gm1 scaled by a quadratic in the inputs' common mode through these three points, limited to
0.3 V either side of the operating point, with the knees refitted on the same sweeps, was run on
the model's step alone outside the bench, with the parameters of build/signoff/mirror_law. It is
not a recorded attempt.

| Corner | Rising settling, model / transistors | Falling settling, model / transistors | Worse edge error |
|---|---|---|---|
| tt | 37.2 / 36.6 ns | 29.9 / 32.1 ns | 6.7 % |
| ss_hot | 40.0 / 34.3 ns | 31.7 / 31.0 ns | 16.5 % |
| sf_cold | 43.4 / 43.6 ns | 35.2 / 31.8 ns | 10.5 % |
| ff_cold | 30.4 / 34.1 ns | 24.6 / 26.6 ns | 10.6 % |
| fs_hot | 29.8 / 31.9 ns | 23.2 / 26.0 ns | 10.9 % |

The rising overshoot at sf_cold fell to 0.009 mV (transistors 0.029 mV). At ss_hot the rising edge
still ends 5.7 ns late with 0.59 mV of overshoot, so something beyond stage 1's transconductance
shapes the end of the transistors' rising edge there. The logarithmic charge and the knee take the
diode node's and the curve's statics only. The diode node's recovery after the falling edge, at the
pole of the diode side's lower current, is still not carried, because an algebraic charge has no
memory of the slew.
