# Model settling: the mirror's and the pair's lags

This record holds the sixth, seventh and eighth of the eight recorded attempts to bring the
Verilog-A model within 15 % of the transistors' settling time (row model_settle). Stage 1's phase
lag at the unity-gain frequency is no longer folded whole into the second pole. The part that the
mirror and the pair cause is carried in stage 1's own current, as charges at x, each measured on
stage 1 alone, and only the rest is folded. The model of commit 2d93a40 has the mirror's lag tm and
the pair's lag tp, and it is the model in the tree. It was run on the re-balanced circuit of commit
0aded71, on the final circuit at commit b6ed529, and on the circuit with the power-down at commit
5e89af5.

## Model

The Verilog-A at commit 2d93a40 (`git show 2d93a40:model/batrim_amp.va`) is the model of
tail_charge.md with one term added. Commit 6ff543b added a comment to it and nothing else. Each
line of the table is a current that leaves its node.

| Term | Node | Current |
|---|---|---|
| Stage 1 | x | i1 = Imax u, with u = tanh(gm1 vd / Imax) and vd = v(inp) - v(inn) + vos |
| Stage 1 load | x | (vx - vx0) / r1 + c1 dvx/dt |
| Stage 1 lags | x | -d((tm / 2 + tp) i1)/dt |
| Tail charge | x | -ct u dvt/dt, with vt = (v(inp) + v(inn)) / 2 - u vd / 2 |
| Fold | x | d(tf ics)/dt |
| Stage 2 | out | ics - i2 + (vout - vo0) / r2 + c2 dvout/dt, with ics = is2 ln(1 + exp((vx - vt2) / slope2))^2 |
| Miller branch | x to out | rz in series with cc, through the inner node mid |

The mirror's diode side carries half of stage 1's current, so a charge tm i1 / 2 reaches x late,
and the pair delays the whole current by tp. Both are first-order delays and add no pole. On a 1 ns
input edge the lag current briefly outruns i1, so stage 1 pushes the wrong way for a fraction of a
ns, while the charge held back is still the delay's.

The bench measures both on a copy of stage 1 with its diode node brought out as a port, held at
the follower's operating point with x held. A current driven into the diode node gives the
mirror's current transfer M, and the pole fm is f / Im(M0 / M), read at the model loop's
unity-gain frequency, which the fold makes equal to the crossing of a loop built from the measured
stages. tm is 1 / (2 pi fm). Stage 1 driven at each input alone gives the
currents A and B into x per volt. A half's transconductance with the tail node dropped out is
(B - A) / (1 + M), and its phase lag at the crossing gives tp = tan(lag) / w. The fold tf is then
fitted as in fold_charge.md on the loop that carries tm and tp, so it takes only the rest of stage
1's lag. The same pole read from the two inputs' drives alone, as 2 (A - B) / (A - B)0 - 1, drops
the tail node but counts the pair's own lag twice, so it reads 31 to 46 % lower. The bench prints
both.

## Runs on the re-balanced circuit

Commit 0aded71 re-balanced the circuit. Stage 1 has a 32/1.0 mirror with a bleed of about a
quarter of a half's current into both mirror sides, so the diode node no longer empties on the
falling step, and a 60/2 tail, and stage 2's common-source device is twice as wide. With the model
of tail_charge.md, every corner then overshoots more on the rising edge, in the model and in the
transistors alike.

The mirror's pole on that circuit stays at least 4.1 times the unity-gain frequency.

| Corner | Mirror pole | Over the model's unity-gain frequency | Read from the two inputs' drives |
|---|---|---|---|
| tt | 124.6 MHz | 4.45 | 78.6 MHz |
| ss_hot | 111.3 MHz | 4.81 | 69.9 MHz |
| sf_cold | 106.2 MHz | 4.70 | 73.7 MHz |
| ff_cold | 144.3 MHz | 4.13 | 89.3 MHz |
| fs_hot | 153.4 MHz | 4.43 | 83.3 MHz |

Stage 1 was run alone at fs_hot, outside the bench, with x held and the model's inputs of a rising
and a falling step (inp stepping in 1 ns, inn ramping at 45 V/us), and its current into x was
compared with the model's stage 1 on the same inputs. On the rising edge the mirror holds back the
current at the start, 20.6 of 42.5 uA at the end of the input edge, so the model's stage 1 as at
0aded71 delivered 36 fC more in the first 2 ns and the transistors made the charge up late in the
slew. This is the pattern of the closed-loop waveforms, where the transistors lag in mid-slew and
catch up at its end.

Three terms were then tried in the model, each measured on stage 1 alone at the run's corner and
each run with `signoff sim signoff/batrim.toml model --corner X --samples 0 --out
build/signoff/NAME_X` on 2026-12-26. The fold is refitted in every run on what stage 1's measured
lag leaves.

1. The mirror's lag, commit e1b2e7e, runs a1_X. The model of tail_charge.md gains the current
   -d(tm i1 / 2)/dt at x. The fold tf falls from 0.16 to 0.17 ns to between 0.07 and 0.09 ns.
   This term is kept.
2. The tail node's rise as the pair switches, commit c15bf2d, runs a2_X. A slow sweep of stage 1
   alone along each edge, with the tail node brought out, fits the tail node as a + b vt + c u^2
   within 0.4 mV rms at fs_hot (8.7 mV without the u^2 term). The smooth lower input gains
   dvon u^2, with dvon = c / b, 0.077 to 0.098 V on the rising edge and 0.082 to 0.124 V on the
   falling edge (dvon_rise and dvon_fall, switched with the sign of vd as ct is). The term
   lengthened the worse edge at every corner and was taken out at commit 909b4c1.
3. The pair's own lag, commit 2d93a40, runs a3_X. A half's transconductance lags 3.0 to 6.5 deg at
   the crossing, so tp is 0.37 to 0.52 ns, and the fold shrinks to 27 to 37 ps. gm1 now sits 1.1
   to 1.8 % below stage 1's low-frequency transconductance. This term is kept. The model's loop at
   tt gives 65.2 deg against 66.5 deg of the transistors' loop (`signoff sim signoff/batrim.toml
   model_loop --corner tt` and `loop --corner tt`, 2026-12-26, commit 2d93a40).

| Corner | Run | Worse edge error | Rising settling, model / transistors | Falling settling, model / transistors | Rising overshoot, model / transistors | Falling overshoot, model / transistors |
|---|---|---|---|---|---|---|
| tt | 0aded71 | 6.3 % | 43.9 / 41.4 ns | 37.1 / 36.2 ns | 5.15 / 4.59 mV | 0.98 / 2.14 mV |
| tt | a1 | 4.0 % | 42.2 / 41.4 ns | 34.8 / 36.2 ns | 5.80 / 4.59 mV | 0.58 / 2.14 mV |
| tt | a2 | 4.3 % | 41.9 / 41.4 ns | 34.6 / 36.2 ns | 6.64 / 4.59 mV | 0.64 / 2.14 mV |
| tt | a3 | 9.9 % | 41.1 / 41.4 ns | 32.6 / 36.2 ns | 6.43 / 4.59 mV | 0.36 / 2.14 mV |
| ss_hot | 0aded71 | 14.0 % | 51.2 / 49.4 ns | 35.3 / 41.0 ns | 2.82 / 2.42 mV | 0.17 / 0.47 mV |
| ss_hot | a1 | 13.5 % | 49.3 / 49.4 ns | 35.5 / 41.0 ns | 3.38 / 2.42 mV | 0.08 / 0.47 mV |
| ss_hot | a2 | 14.6 % | 49.0 / 49.4 ns | 35.0 / 41.0 ns | 3.96 / 2.42 mV | 0.09 / 0.47 mV |
| ss_hot | a3 | 13.1 % | 48.1 / 49.4 ns | 35.6 / 41.0 ns | 3.92 / 2.42 mV | 0.04 / 0.47 mV |
| sf_cold | 0aded71 | 7.8 % | 57.4 / 58.0 ns | 41.6 / 45.1 ns | 1.97 / 1.07 mV | 0.04 / 0.45 mV |
| sf_cold | a1 | 8.0 % | 55.4 / 58.0 ns | 41.5 / 45.1 ns | 2.46 / 1.07 mV | 0.01 / 0.45 mV |
| sf_cold | a2 | 8.8 % | 55.2 / 58.0 ns | 41.1 / 45.1 ns | 2.92 / 1.07 mV | 0.01 / 0.45 mV |
| sf_cold | a3 | 8.0 % | 54.6 / 58.0 ns | 41.5 / 45.1 ns | 2.79 / 1.07 mV | 0.005 / 0.45 mV |
| ff_cold | 0aded71 | 27.8 % | 41.8 / 32.7 ns | 30.5 / 28.8 ns | 8.45 / 8.08 mV | 3.06 / 5.26 mV |
| ff_cold | a1 | 23.5 % | 40.4 / 32.7 ns | 29.0 / 28.8 ns | 9.08 / 8.08 mV | 2.03 / 5.26 mV |
| ff_cold | a2 | 24.1 % | 40.6 / 32.7 ns | 28.8 / 28.8 ns | 10.27 / 8.08 mV | 2.25 / 5.26 mV |
| ff_cold | a3 | 20.5 % | 39.4 / 32.7 ns | 27.9 / 28.8 ns | 9.80 / 8.08 mV | 1.35 / 5.26 mV |
| fs_hot | 0aded71 | 19.3 % | 39.1 / 32.7 ns | 28.6 / 28.7 ns | 11.96 / 12.76 mV | 4.48 / 3.75 mV |
| fs_hot | a1 | 14.3 % | 37.4 / 32.7 ns | 27.3 / 28.7 ns | 12.72 / 12.76 mV | 3.16 / 3.75 mV |
| fs_hot | a2 | 14.5 % | 37.5 / 32.7 ns | 27.1 / 28.7 ns | 13.91 / 12.76 mV | 3.47 / 3.75 mV |
| fs_hot | a3 | 9.5 % | 35.9 / 32.7 ns | 26.0 / 28.7 ns | 14.03 / 12.76 mV | 1.95 / 3.75 mV |

The rows marked 0aded71 are the model of tail_charge.md on the re-balanced circuit. They were
rerun at that commit at fs_hot, and at 2482b79, which adds printed figures only, at tt and
ff_cold, with the same figures. At ss_hot and sf_cold they are the earlier runs at 0aded71, not
rerun. In every run the larger overshoot is on the rising edge in both the model and the
transistors.

With the mirror's and the pair's lags the row is missed at ff_cold alone, on the rising edge, and
ss_hot keeps a margin of 1.9 %. Two findings bear on what is left.

- The transistors' bias network recovers slowly from the step. Their output carries a tail of
  0.1 mV at ff_cold and up to 0.46 mV at ss_hot, in the direction of the overshoot on both edges,
  that decays over tens of ns. With vbp and vbpc held by ideal sources at their operating values,
  on a copy of the transistors' step deck outside the bench, the tails go, and the transistors
  settle in 31.95 and 28.28 ns at ff_cold (32.74 and 28.81 ns with the bias) and in 46.20 and
  36.57 ns at ss_hot (49.37 and 41.01 ns). The model's stages are biased statically, so the model
  can't carry this. It accounts for most of the falling-edge error at ss_hot, but not for the miss
  at ff_cold, where the held bias makes the transistors' rising edge faster still.
- At ff_cold the model still slews more slowly than the transistors in the last third of the
  rising slew, 17 mV behind at 16 ns, and its lobe after the slew undershoots by 0.45 mV against
  0.27 mV of the transistors with the bias held, which sets its 39.4 ns.

Three more terms were run on the model's step alone at the five corners, outside the bench, with
every other parameter from the bench's own block runs. They are not among the recorded attempts.
A sharper knee of stage 1's current, tanh(z + k z^3) fitted to the same static sweep, fits it
within 0.6 % at fs_hot against 4.2 % for the plain tanh (k of 0.09 to 0.15 rising and 0.21
falling). It raises the rising overshoot, moves the rising settling at ff_cold by less than 0.3 ns
and, with the pair's lag, takes the falling edge at ss_hot to 16.8 %. gm1 made to follow the
common-mode level, which the sweep puts 5 to 10 % lower at 0.75 V and 3 to 4 % higher at 0.15 V
than at the operating point (at fs_hot 3 to 4 % lower at both ends), brings ff_cold to 18.5 % with
the pair's lag but takes the falling edge at ss_hot and sf_cold to 18.0 and 15.4 %. A mirror charge
that follows the diode's logarithmic law lengthens the falling error at ss_hot to 15.2 % with the
pair's lag.

The planted fault cc_halved was then rewritten for the new stage 2. On a copy with it applied the
transistors' loop gives 42.5 deg and the model's 43.0 deg at ff_cold (`signoff sim` of loop and
model_loop, 2026-12-26, commit 8640913).

## Runs on the final circuit

The circuit that lands differs from 0aded71 in a 31/1.2 mirror with a bleed of an eighth to a
sixth of a half's current, a 2.2 kohm nulling resistor and a 6 % smaller Miller capacitor (commit
e6e9614). The mirror pole measured on it is 85 to 124 MHz, 3.16 to 3.66 times the unity-gain
frequency (ff_cold the lowest), and stage 1 lags 11.1 to 15.4 deg at the crossing. With the model
of commit 2d93a40 the bench gives these figures (`signoff sim signoff/batrim.toml model --corner X
--samples 0`, 2026-12-26, commit b6ed529). The CI run of 2026-12-26 at commit 4369239 gives the
same settling times, and its loops are in the second table. Its gm1 sits 1.7 to 2.9 % below stage
1's low-frequency transconductance.

| Corner | Worse edge error | Rising settling, model / transistors | Falling settling, model / transistors | Rising overshoot, model / transistors | Falling overshoot, model / transistors |
|---|---|---|---|---|---|
| tt | 16.1 % | 38.5 / 38.3 ns | 28.5 / 33.9 ns | 7.05 / 3.44 mV | 0.01 / 3.19 mV |
| ss_hot | 25.9 % | 44.5 / 43.0 ns | 37.8 / 30.0 ns | 3.85 / 0.62 mV | 0 / 0.14 mV |
| sf_cold | 11.4 % | 51.0 / 52.3 ns | 42.1 / 37.8 ns | 3.03 / 0.41 mV | 0 / 0.32 mV |
| ff_cold | 22.5 % | 37.5 / 30.6 ns | 25.4 / 27.3 ns | 11.2 / 8.03 mV | 0.66 / 8.35 mV |
| fs_hot | 13.7 % | 33.7 / 30.3 ns | 23.6 / 27.3 ns | 15.9 / 12.8 mV | 0.81 / 5.25 mV |

| Corner | UGF, model / transistors | Phase margin, model / transistors |
|---|---|---|
| tt | 29.6 / 29.6 MHz | 64.6 / 66.8 deg |
| ss_hot | 24.6 / 24.6 MHz | 67.0 / 69.3 deg |
| sf_cold | 24.0 / 24.0 MHz | 67.6 / 70.0 deg |
| ff_cold | 36.7 / 36.8 MHz | 61.8 / 63.9 deg |
| fs_hot | 36.5 / 36.5 MHz | 61.4 / 63.5 deg |

The worse edge is the rising one at ff_cold and the falling one at the other corners. The row is
missed at tt, ss_hot and ff_cold. The nulling resistor that damps the
transistors' loop now ends their falling edge sharply, 30.0 ns at ss_hot where the model takes
37.8 ns, and at ff_cold the transistors' two overshoots are within 0.3 mV of each other, so the
lean of the model's overshoots there follows the rising edge alone. With the 1.13 kohm resistor of
0aded71 four corners were met, but that circuit overshot 18.5 mV on the rising edge at fs_hot and
had 2 % of rising slew margin at sf_cold.

## Runs with the power-down

The power-down added a switch in series with the vbpc diode, whose gate is vbp, and the devices that
it added moved the bias network's recovery after each step. The model is unchanged, and the bench
changed only in the en port of its cells and in reading one reference crossing for both the fold and
the lags (commit 18705d3). The bench gives these figures in the sign-off run at commit 5e89af5
(`signoff run signoff/batrim.toml` in a clean clone, 2026-12-26). The CI run of 2026-12-26 at commit
0e0dc8e (`.ci/run`, which runs `make test`, in a clean clone), whose circuit and model are those of
commit 92e45c4, gives the same settling times and the loops of the second table.

| Corner | Worse edge error | Rising settling, model / transistors | Falling settling, model / transistors | Rising overshoot, model / transistors | Falling overshoot, model / transistors |
|---|---|---|---|---|---|
| tt | 15.5 % | 38.6 / 38.2 ns | 28.6 / 33.8 ns | 6.93 / 3.27 mV | 0.014 / 3.18 mV |
| ss_hot | 25.4 % | 44.6 / 42.1 ns | 37.9 / 30.2 ns | 3.76 / 0.522 mV | 0 / 0.126 mV |
| sf_cold | 32.8 % | 51.1 / 51.3 ns | 42.3 / 31.8 ns | 2.95 / 0.363 mV | 0 / 0.299 mV |
| ff_cold | 22.5 % | 37.6 / 30.7 ns | 25.4 / 27.4 ns | 11.1 / 7.8 mV | 0.65 / 8.31 mV |
| fs_hot | 13.1 % | 33.7 / 30.4 ns | 23.6 / 27.2 ns | 15.7 / 12.5 mV | 0.79 / 5.23 mV |

| Corner | UGF, model / transistors | Phase margin, model / transistors |
|---|---|---|
| tt | 29.6 / 29.6 MHz | 64.7 / 66.8 deg |
| ss_hot | 24.6 / 24.6 MHz | 67.0 / 69.3 deg |
| sf_cold | 24.0 / 23.9 MHz | 67.6 / 70.1 deg |
| ff_cold | 36.8 / 36.7 MHz | 61.5 / 63.9 deg |
| fs_hot | 36.5 / 36.5 MHz | 61.5 / 63.5 deg |

The transistors' falling edge at sf_cold dips 0.299 mV below its final value, just inside the
0.3 mV band, where it dipped 0.32 mV before. Its settling time therefore reads 31.8 ns instead of
37.8 ns, and the model's 42.3 ns is now 32.8 % late there. The other corners moved by less than
0.9 ns. The row stands in the pending list with these figures.

## Why it missed

With the lags carried as charges, the model's phase margin sits 1.3 to 2.4 deg below the
transistors', where the fold alone put it 2.4 to 3.3 deg above, and at 2d93a40 on the re-balanced
circuit the row was missed at ff_cold alone. On the final circuit it is missed at tt, ss_hot and
ff_cold, and with the power-down at sf_cold too. The settling time is then set by a recovery lobe of
a few tenths of a mV at the end of the slew, which decides where the 0.3 mV band is entered. In the
transistors that lobe depends on the mirror's emptying and refilling, on the bias network's recovery
and on the knee of the degenerated pair. A two-pole model with a memoryless, statically biased stage
1 holds none of these within 15 % at every corner. When the power-down moved the transistors'
falling dip at sf_cold from 0.32 to 0.299 mV, their settling time there moved by 6 ns.