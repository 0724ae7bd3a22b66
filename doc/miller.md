# Miller op-amp

The two-stage Miller op-amp drives the follower's in, and the follower's out returns to its inverting input, so that the pair forms a unity-gain buffer. The input pair is PMOS, each side in its own n-well tied to the tail, and loads an NMOS mirror. The second stage is an NMOS common source (M6) with a PMOS current-source load (M7). Cc is the kit's MIM capacitor and Rz its xhigh_po resistor, in series from the first stage's output to out. A PMOS diode of two units (M8) takes the 1 uA reference out of bp and sets the tail (one unit) and M7 (four units).

The op-amp is held at schematic level. Its design is still the hand-written starting design of designs/miller.toml, which `aresize size miller` will replace.

## Ports

| port | direction | function |
| --- | --- | --- |
| inp | input | non-inverting input, gate of M2 |
| inn | input | inverting input, gate of M1, tied to the follower's out in the buffer |
| out | output | second-stage output, to the follower's in |
| bp | input | 1 uA reference current out of the PMOS bias diode M8 |
| vdd | supply | sources of M5, M7 and M8 and their n-wells |
| vss | ground | sources of the NMOS, substrate of the resistor |

## Starting design

| device | kind | size (um) | count | drain, gate, source, body |
| --- | --- | --- | ---: | --- |
| M1, M2 | PMOS pair | 4/2 | 4 each | mirror or first, inn or inp, tail, tail |
| M3, M4 | NMOS mirror | 2/4 | 1 each | mirror or first, mirror, vss, vss |
| M5 | PMOS tail | 4/4 | 1 | tail, bp, vdd, vdd |
| M6 | NMOS second stage | 4/4 | 4 | out, first, vss, vss |
| M7 | PMOS load | 4/4 | 4 | out, bp, vdd, vdd |
| M8 | PMOS bias diode | 4/4 | 2 | bp, bp, vdd, vdd |
| Rz | xhigh_po, w 0.69 | l 14 | 1 | first to zero, substrate on vss |
| Cc | MIM | 22.2 x 22.2 | 1 | top plate on zero, bottom on out |

The branch currents are 1 uA in M8, 0.5 uA in the tail and 2 uA in M6 and M7, so 3.5 uA in all. A first version with a 1 uA tail reached 4.034 uA at 3.6 V (review row R8).

## Loop bench

benches/miller/loop.sp drives the committed follower netlist into 1 pF, with the op-amp's own 1 uA reference on bp, the follower's on bn, and inp at 1.2 V, so that the follower's gate sits near 1.97 V. A 1 TH inductor from the follower's out to inn closes the loop at DC, and a 1 F capacitor from inn to the test source opens it for AC. The loop gain is -v(fout)/v(inn).

| figure | what the bench prints |
| --- | --- |
| loop.gain_db | loop gain at 10 mHz, three decades below the dominant pole |
| loop.ugb_khz | frequency where the loop gain falls through 0 dB |
| loop.pm_deg | 180 degrees plus the loop gain's continuous phase there |
| loop.idd_ua | current through the op-amp's own 0 V source in its vdd, the reference included and the follower excluded |

The deck writes its operating point to loop_op.raw, and the bench's post, `python3 -m aresize.rails`, voids the run when any node lies more than 0.1 V above vdd or below ground. A loop that is broken for AC can settle at DC into a state that no supply can reach, and such a run must not give figures. No .nodeset is used, and no run so far has been voided.

## Sign-off at schematic level

`signoff run signoff/miller.toml` on 2026-12-25 gave SIGNOFF OPEN, with only the pending row miller:spec:run open (signoff's spec check errors on a table that has no binding row). Its five goals passed, and the miller_small_cc fault, a Miller capacitor of a ninth of the area, failed the phase-margin goal as it must.

| corner | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) | at 3.6 V (uA) |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 96.35 | 733.1 | 81.81 | 3.508 | 3.525 |
| tt_cold | 96.77 | 836.8 | 85.14 | 3.475 | 3.515 |
| tt_hot | 94.33 | 646.5 | 79.69 | 3.500 | 3.533 |
| ss_cold | 94.95 | 833.0 | 85.12 | 3.470 | 3.510 |
| ss_hot | 92.48 | 643.0 | 79.69 | 3.495 | 3.529 |
| ff_cold | 96.74 | 840.3 | 85.17 | 3.481 | 3.521 |
| ff_hot | 94.27 | 649.2 | 79.71 | 3.505 | 3.538 |
| sf_cold | 97.08 | 829.8 | 85.18 | 3.473 | 3.513 |
| sf_hot | 94.53 | 642.0 | 79.78 | 3.498 | 3.531 |
| fs_cold | 96.38 | 843.8 | 85.10 | 3.477 | 3.518 |
| fs_hot | 94.03 | 650.9 | 79.61 | 3.503 | 3.537 |
| row limit | at least 70 | at least 200 | at least 60 | at most 4 | at most 4 |

The table's corners run at their own supply (3.3 V at tt, 3.0 V elsewhere). The last column is our own stretch row at 3.6 V, because channel-length modulation raises the tail and load currents with the supply. Each row is a stretch row, so a [[goal]] on its worst schematic figure (spec.ROW.schematic) holds it at the row's limit in CI.

## Loop break against a step

The loop-break figures were compared once with a second simulation, the closed-loop buffer's response to a 10 mV step on inp (benches/miller/step.sp). A loop of two poles with the measured unity-gain frequency and phase margin predicts the 10 to 90% rise and the overshoot (`python3 -m aresize.loop UGB_KHZ PM_DEG`). At tt the loop bench gave 733.08 kHz and 81.81 degrees, for which the two-pole loop is overdamped (damping 1.31) with a rise of 404.0 ns and no overshoot. The step bench gave 405.6 ns and no overshoot.

A factor of two in frequency would predict 202 or 808 ns, and a phase of the wrong sign, read as a margin of 8.2 degrees, would predict 80% overshoot with ringing, so the comparison would catch either. The runs were `make miller-study` on 2026-12-25 and `python3 -m aresize.loop` with each corner's figures.

## Crossings and output range

`make miller-study` on 2026-12-25 ran the loop, step and input-sweep benches once outside CI at the crossings that the ranges allow, with the kit's resistor and capacitor corners set against the process. The configuration is benches/miller/study.toml.

| crossing | process, temperature | supply | res, cap | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) | step rise, predicted (ns) | step rise, simulated (ns) | overshoot (%) |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| typical | tt, 27 C | 3.3 V | nominal | 96.35 | 733.1 | 81.81 | 3.508 | 404.0 | 405.6 | 0 |
| slow and cold | ss, -40 C | 3.0 V | nominal | 94.95 | 833.0 | 85.12 | 3.470 | 382.1 | 383.9 | 0 |
| slow and cold, passives high | ss, -40 C | 3.0 V | high | 94.95 | 744.9 | 88.15 | 3.470 | 453.7 | 455.5 | 0 |
| slow and hot, passives high | ss, 85 C | 3.0 V | high | 92.48 | 573.6 | 82.43 | 3.495 | 523.7 | 523.7 | 0 |
| fast and hot | ff, 85 C | 3.0 V | nominal | 94.27 | 649.2 | 79.71 | 3.505 | 434.0 | 434.5 | 0 |
| fast and hot at high supply | ff, 85 C | 3.6 V | nominal | 95.35 | 657.9 | 79.69 | 3.538 | 428.0 | 428.8 | 0 |
| fast and hot, passives low | ff, 85 C | 3.0 V | low | 94.27 | 733.4 | 76.71 | 3.505 | 357.1 | 354.8 | 0 |
| fast and hot, passives high | ff, 85 C | 3.0 V | high | 94.27 | 579.2 | 82.47 | 3.505 | 519.2 | 520.6 | 0 |

Every crossing meets the four rows. The least phase margin, 76.7 degrees, comes with low resistance and capacitance at ff 85 C, where Rz is smallest and the zero moves towards the right half plane. The high R with high C case at 85 C, which the design review did not run, keeps 82.4 degrees. The predicted and simulated rise agree within 0.6% at every crossing.

The input sweep (benches/miller/range.sp) runs inp from 0.2 to 2.0 V in steps of 5 mV in the closed loop. At every crossing above, ss -40 C and ff 85 C among them, the follower's out stays within 10 mV of inp over the whole sweep, so the output range covers at least 0.2 to 2.0 V. The largest error inside it is 1.07 mV, at ss -40 C with inp at 2.0 V, where the op-amp's out stands at 2.90 V of the 3.0 V supply and the error has begun to rise (0.19 mV at 1.85 V). The sweep was not taken past 2.0 V, so the upper end of the range is not known.
