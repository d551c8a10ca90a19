# Model settling: the tail node's charge

This is the fifth of the eight recorded attempts to bring the Verilog-A model within 15 % of the
transistors' settling time (row model_settle). In the transistors the tail node follows the lower
of the two inputs. On the falling edge it drops with inp and its charge goes through the conducting
half into x, and on the rising edge it rises with out and its charge is taken from the tail
current. The model carries this as a current into x, algebraic in the inputs and shared between
the halves by the same tanh that sets stage 1's current. The attempt is commit 4eef9b7, on the
circuit before the re-balance of stage 1 and stage 2, with stage 1 and stage 2 drawn and extracted.

## Model

The Verilog-A at commit 4eef9b7 (`git show 4eef9b7:model/batrim_amp.va`) is the model of
fold_charge.md with one term added. Each line of the table is a current that leaves its node.

| Term | Node | Current |
|---|---|---|
| Stage 1 | x | i1 = Imax u, with u = tanh(gm1 vd / Imax) and vd = v(inp) - v(inn) + vos |
| Stage 1 load | x | (vx - vx0) / r1 + c1 dvx/dt |
| Tail charge | x | -ct u dvt/dt, with vt = (v(inp) + v(inn)) / 2 - u vd / 2 |
| Fold | x | d(tf ics)/dt |
| Stage 2 | out | ics - i2 + (vout - vo0) / r2 + c2 dvout/dt, with ics = is2 ln(1 + exp((vx - vt2) / slope2))^2 |
| Miller branch | x to out | rz in series with cc, through the inner node mid |

vt is a smooth lower input. Imax is imax_rise and ct is ct_rise while vd is positive, and
imax_fall and ct_fall otherwise. Both switch where u is zero, so the term stays continuous. The term
is silent at balance, so gm1 and tf are fitted as in fold_charge.md.

The bench measures ct on stage 1 alone, with x held at its settled level and the higher input
0.6 V above the lower. It drives the lower input at 1 MHz (inn for ct_rise, inp for ct_fall) and
takes the imaginary part of the current into x over omega. Every other parameter comes from the
same block runs as before. Commit 4eef9b7 also moved the model's loop into a short bench of its
own, model_loop, which the model's phase margin row and its planted fault now use. The model bench
had stopped rerunning the transistors' loop at commit d154337.

## Runs

The model bench was run at ff_cold and ss_hot on 2026-12-26 at commit 4eef9b7, and at commit
d154337, whose model is that of fold_charge.md on the same circuit, for comparison (`signoff sim
signoff/batrim.toml model --corner X --samples 0`). tt, sf_cold and fs_hot were not run then. They
were run on 2026-12-26 in a checkout of commit 4eef9b7 outside the tree, after `python3
layout/core.py`, with `signoff sim signoff/batrim.toml model --corner CORNER --samples 0`. Each
rerun gives the transistors' settling times of the CI run at 9b5eb81 to the printed digit. The
lines without the term at those three corners are the reruns of fold_charge.md at commit 9b5eb81.

| Corner | Run | ct_rise | ct_fall | Worse edge error | Rising settling, model / transistors | Falling settling, model / transistors | Rising overshoot, model / transistors | Falling overshoot, model / transistors |
|---|---|---|---|---|---|---|---|---|
| tt, without | 9b5eb81, rerun | | | 1.6 % | 39.6 / 39.6 ns | 36.1 / 36.7 ns | 4.51 / 1.05 mV | 0.35 / 7.86 mV |
| tt, with | 4eef9b7, rerun | 99.7 fF | 83.0 fF | 5.5 % | 41.8 / 39.6 ns | 35.1 / 36.7 ns | 2.82 / 1.05 mV | 0.37 / 7.86 mV |
| ss_hot, without | d154337 | | | 16.0 % | 47.7 / 41.1 ns | 43.7 / 45.2 ns | 1.07 / 0.15 mV | 0.003 / 3.08 mV |
| ss_hot, with | 4eef9b7 | 100.9 fF | 85.4 fF | 19.8 % | 49.2 / 41.1 ns | 42.2 / 45.2 ns | 0.59 / 0.15 mV | 0.003 / 3.08 mV |
| sf_cold, without | 9b5eb81, rerun | | | 10.2 % | 51.7 / 46.9 ns | 47.4 / 48.2 ns | 1.22 / 0.18 mV | 0.0013 / 4.26 mV |
| sf_cold, with | 4eef9b7, rerun | 102.2 fF | 85.3 fF | 14.7 % | 53.8 / 46.9 ns | 45.5 / 48.2 ns | 0.68 / 0.18 mV | 0.0015 / 4.26 mV |
| ff_cold, without | d154337 | | | 18.2 % | 35.8 / 30.3 ns | 30.1 / 27.6 ns | 11.0 / 4.62 mV | 2.43 / 13.9 mV |
| ff_cold, with | 4eef9b7 | 97.8 fF | 80.8 fF | 6.4 % | 32.2 / 30.3 ns | 29.1 / 27.6 ns | 7.42 / 4.62 mV | 2.46 / 13.9 mV |
| fs_hot, without | 9b5eb81, rerun | | | 3.5 % | 29.7 / 28.7 ns | 29.6 / 30.6 ns | 10.3 / 4.90 mV | 2.79 / 7.65 mV |
| fs_hot, with | 4eef9b7, rerun | 29.7 fF | 51.5 fF | 5.3 % | 30.2 / 28.7 ns | 29.1 / 30.6 ns | 9.27 / 4.90 mV | 2.80 / 7.65 mV |

With the term the worse edge is the rising one at every corner. The row is met at tt, sf_cold,
ff_cold and fs_hot and missed at ss_hot, by 19.8 %. sf_cold lies 0.3 % inside the limit. At fs_hot
the measured ct_rise is 29.7 fF, against 98 to 102 fF at the other corners, and ct_fall 51.5 fF
against 81 to 85 fF. The cause of that drop was not traced.

The model's loop, the bench model_loop, gives 28.3 MHz and 71.7 deg at tt, as before the term, and
41.2 deg at ff_cold on a copy with the halved Miller capacitor applied (`signoff sim
signoff/batrim.toml model_loop`, 2026-12-26, commit 4eef9b7). The whole CI was not run at this
commit.

## Why it missed

The term mends the start of the falling edge. The bench's step decks, rerun outside the bench with
their waveforms written at ff_cold and ss_hot, show the model crossing 20 % of the falling step
within 0.1 ns of the transistors, where it was 1.0 to 1.5 ns late with ct set to 1e-30 F. On the
rising edge it slows the model's slew (20 % to 80 %) below the transistors' instead, to 37.5
against 41.1 V/us at ff_cold and 23.6 against 25.5 V/us at ss_hot, where with ct set to 1e-30 F the
model was within 2.4 % of them. At ss_hot the model's rising overshoot of 0.59 mV, against 0.15 mV
in the transistors, then stays above 0.3 mV until 49 ns, which sets the error. The reruns show the
same slower rising edge at tt, sf_cold and fs_hot, where the term adds 0.5 to 2.2 ns to the
model's rising settling and the error grows from 1.6 to 5.5 %, 10.2 to 14.7 % and 3.5 to 5.3 %.

Across the rising edge's states (inn from 0.15 to 0.35 V with inp at 0.75 V) the measured ct_rise
stays within 5 % of its value at the start, so the slower slew is not an artefact of where ct is
read. A sharper knee of stage 1's current, tanh(z + 0.14 z^3) fitted to stage 1's own DC sweep at
ss_hot, was tried once outside the tree and moved the rising settling only from 49.2 to 48.6 ns.

The edges still lean the wrong way at every corner. The transistors overshoot the falling edge
more than the rising one, and the model the rising edge more than the falling one. The
transistors' larger falling overshoot comes from the mirror's diode node, which sags on the falling
step and recovers in 15 to 20 ns. The model does not carry it. The circuit was therefore
re-balanced so that the mirror no longer empties (commit 0aded71), and the model's next attempts
are in stage_lags.md.
