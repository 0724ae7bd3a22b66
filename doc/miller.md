# Miller op-amp

The two-stage Miller op-amp drives the follower's in, and the follower's out returns to its inverting input, so that the pair forms a unity-gain buffer. The input pair is PMOS, each side in its own n-well tied to the tail, and loads an NMOS mirror. The second stage is an NMOS common source (M6) with a PMOS current-source load (M7). Cc is the kit's MIM capacitor and Rz its xhigh_po resistor, in series from the first stage's output to out. A PMOS diode of four units (M8) takes the 1 uA reference out of bp and sets the tail (one unit, 0.25 uA) and M7 (four units, 1 uA, as sized).

The op-amp is held at schematic level. designs/miller.toml is written by `aresize size miller` and holds the second sizing. The first sizing, which it replaced, is kept in the history (designs/miller.toml at commit ec629ef). The hand-written starting design is kept as tests/cases/miller_start.toml, and the sections below on the loop-break comparison give its figures, taken with the inductor and capacitor (L-C) break that the loop bench used before double injection.

## Ports

| port | direction | function |
| --- | --- | --- |
| inp | input | non-inverting input, gate of M2 |
| inn | input | inverting input, gate of M1, tied to the follower's out in the buffer |
| out | output | second-stage output, to the follower's in |
| bp | input | 1 uA reference current out of the PMOS bias diode M8 |
| vdd | supply | sources of M5, M7 and M8 and their n-wells |
| vss | ground | sources of the NMOS, substrate of the resistor |

## Sized design

`aresize size miller` walks its candidates in order of area (gates, MIM and resistor) and keeps the least that meets every row of signoff/miller.toml at every corner of it, with the margins of the predictions: 1.5 dB of gain, 10% of unity-gain frequency, 5 degrees of phase margin and 3% of supply current, and 25% on the offset sigma, whose Pelgrom estimate a 40-sample measure scatters by about 11%. The phase margin is held twice, with 5 degrees each: with Rz flat in temperature as ngspice 45 simulates it (phase_margin), and with Rz's body at the kit's temperature coefficients (phase_margin_warm, see the section on resistor temperature). The locked table has stretch rows only, so the sizer aims at them and at our own rows (the supply current at 3.6 V, the offset sigma and phase_margin_warm), and the design file's [sizing] table says so.

The corners include the four resistor and capacitor crossings of signoff/miller.toml (ss with both high at -40 and 85 C, ff with both low), because a run of the sizer over the table's corners alone left 59.997 degrees at ff 85 C with both low, measured through the L-C break. Another run, before the offset row, chose a pair of one 4/1 um finger a side, whose offset sigma measured 9.96 mV against the 4 mV that the row allows, so the offset is a row that the sizer holds too. The first sizing met every row with Rz flat, but the loop_warm bench gave it 59.83 degrees at ff_hot_ll, below 60, so the op-amp was sized again with the rebuilt relation and the warm row.

| device | kind | second sizing (um) | count | first sizing (um) | count | starting (um) | count | drain, gate, source, body |
| --- | --- | --- | ---: | --- | ---: | --- | ---: | --- |
| M1, M2 | PMOS pair | 4/4 | 4 each | 4/4 | 4 each | 4/2 | 4 each | mirror or first, inn or inp, tail, tail |
| M3, M4 | NMOS mirror | 4/4 | 2 each | 4/4 | 2 each | 4/8 | 1 each | mirror or first, mirror, vss, vss |
| M5 | PMOS tail | 4/4 | 1 | 4/4 | 1 | 4/4 | 1 | tail, bp, vdd, vdd |
| M6 | NMOS second stage | 4/1 | 2 | 4/1 | 1 | 4/4 | 4 | out, first, vss, vss |
| M7 | PMOS load | 4/4 | 4 | 4/4 | 3 | 4/4 | 4 | out, bp, vdd, vdd |
| M8 | PMOS bias diode | 4/4 | 4 | 4/4 | 2 | 4/4 | 2 | bp, bp, vdd, vdd |
| Rz | xhigh_po, w 0.69 | l 28 | 1 | l 28 | 1 | l 14 | 1 | first to zero, substrate on vss |
| Cc | MIM | 14 x 14 | 1 | 14 x 14 | 1 | 22.2 x 22.2 | 1 | top plate on zero, bottom on out |

The second sizing takes 559.3 um^2 (344 um^2 of gates, 196 of MIM and 19 of resistor), 52 um^2 more than the first, in two more units of M8, one more of M7 and a second finger of M6. With four units in the diode each unit carries a quarter of the reference, so the tail falls from 0.5 to 0.25 uA, M7 from 1.5 to 1 uA and the supply current from 3.0 to 2.26 uA. The pair's gm halves with the tail, and the unity-gain frequency falls to 0.67 to 1.2 MHz (1.3 to 2.2 MHz on the first sizing), where the follower's pole (5.6 MHz at tt) takes 8.8 degrees at tt against 16.2 for the first sizing (the relation at tt on each design). Cc stays at 0.40 pF and Rz at 88 kOhm.

| figure | second sizing, worst and where | first sizing, worst and where | starting, worst and where (L-C break) |
| --- | --- | --- | --- |
| DC gain | 95.32 dB, sf_hot | 96.55 dB, sf_hot | 93.36 dB, ss_hot |
| unity-gain frequency | 665.6 kHz, ss_hot_hh | 1265.3 kHz, ss_hot_hh | 636.5 kHz, sf_hot |
| phase margin, Rz flat | 65.71 deg, ff_hot_ll | 61.68 deg, ff_hot_ll | 75.94 deg, fs_hot |
| phase margin, Rz at the kit's coefficients | 64.69 deg, ff_hot_ll | 59.83 deg, ff_hot_ll (below 60) | not run |
| supply current, corner's supply | 2.257 uA, tt | 3.005 uA, tt | 3.508 uA, tt |
| supply current at 3.6 V | 2.274 uA, ff_hot | 3.030 uA, ff_hot | 3.538 uA, ff_hot |
| offset sigma, 40 samples at tt | 2.753 mV | 2.795 mV | not run |
| area | 559.3 um^2 | 507.3 um^2 | 806.5 um^2 |

The second sizing's figures come from `signoff run signoff/miller.toml` on 2026-12-25 over the 15 corners, crossings included, with the loop bench by double injection (report written at 16:23 UTC, SIGNOFF OPEN with only miller:spec:run open, seven goals met, five faults caught). The first sizing's come from the sign-off run of the same day with the same bench (report written at 15:28 UTC, six goals met, before phase_margin_warm existed). Its warm margin comes from `signoff sim ... loop loop_warm --schematic -j 2`, run at 16:32 UTC on a copy of signoff/miller.toml whose schematic is the first sizing's netlist, and that run gave its flat-Rz figures again to the printed digits. The starting design's come from the run of the same day over the table's 11 corners, with the mirror at 4/8 um and the loop bench still on the L-C break. It was not run at the crossing corners, under mismatch, with double injection or with loop_warm. For the second sizing the relations predicted 66.08 degrees at ff_hot_ll with Rz flat and 65.06 with Rz warm, 0.37 degrees above ngspice in both.

A whole sizing from built tables took 25.4 s of wall time and 89 s of user time (`time python3 -m aresize size miller --jobs 8 --out build/t1`, 2026-12-25 at 17:59 UTC, with a one-minute load average of about 3.7 from the runs just before). It wrote the same file as designs/miller.toml. Of the 142,560 candidates, 66,959 lie at or below the chosen area. The processes judge them in rounds of 4096 a process, each process taking every candidate of the transistor sets dealt to it, and the rows are judged with the phase margins first and the supply current last, because the supply current holds for nearly every candidate and would cost the operating point at every corner before a margin fails. With the supply current judged second and rounds of 2048, the same sizing took 44.8 to 51.1 s; the first sizing took 78 s in one process, with the earlier relation and without the warm row.

### Offset by hand

The offset row is the 1-sigma of inp minus the follower's out in the closed loop (benches/miller/offset.sp) over 40 mismatch samples at tt. The kit's mismatch parameters give threshold coefficients of 12 mV um for the 5 V PMOS and 8.2 mV um for the 5 V NMOS, applied to each finger. The second sizing keeps the first's pair and mirror.

- Pair: 4 fingers of 4/4 um, 64 um^2 a side, 12 / 8 = 1.50 mV a side, 2.12 mV between the two.
- Mirror: 2 fingers of 4/4 um, 32 um^2 a side, 8.2 / 5.66 = 1.45 mV a side, 2.05 mV between the two, referred to the input by gm3/gm1 = 2.288 / 2.318 uS (`aresize relations miller --corner tt`), 2.02 mV.
- Sum: sqrt(2.12^2 + 2.02^2) = 2.93 mV, against 2.753 mV from signoff's 40 samples, 6.5% apart where the 40 samples scatter by about 11%. The follower's own mismatch sits inside the loop and is left out.

## Starting design

The plan draws the mirror at 2/4 um. The starting design draws it at 4/8 um, the same W/L at the tables' one width, because the kit bins W at 3 um and a 2 um device at L = 4 um and 80 nA has 43% more gds than a 4 um one scaled to half (ngspice at tt). The larger mirror adds about 0.9 dB of gain and, through the pole of its diode node, costs about 4 degrees of phase margin, both read through the L-C break. Its branch currents are 1 uA in M8, 0.5 uA in the tail and 2 uA in M6 and M7, so 3.5 uA in all. A first version with a 1 uA tail reached 4.034 uA at 3.6 V (review row R8).

## Loop bench

benches/miller/loop.sp drives the committed follower netlist into 1 pF, with the op-amp's own 1 uA reference on bp, the follower's on bn, and inp at 1.2 V, so that the follower's gate sits near 1.97 V. The loop gain is measured by double injection at inn. A source Vinj in series from the follower's out (fout) to inn and a current source Iinj from ground into fout carry no DC, so the loop stays closed for the operating point. Two AC runs follow:

- Vinj drives 1 V and Iinj none, which gives Tv = -v(fout)/v(inn).
- Iinj drives 1 A and Vinj none. With r the share of that current that flows through Vinj towards inn, Ti = (1 - r) / r.

The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2), in which neither the follower's output impedance nor M1's gate loads the break.

tests/test_miller_loop_break.py runs the committed design at tt 3.3 V three ways, and its run on 2026-12-25 on the first sizing gave the figures below. With the injection moved to the op-amp's out, ahead of the follower's in, the figures agree with those at inn to the printed digits. The L-C break that the bench used before (a 1 TH inductor from fout to inn to close the loop at DC and a 1 mF capacitor from inn to a 1 V AC source, kept as tests/cases/miller_loop_old_break.sp) reads 0.67 degrees more margin and a unity-gain frequency 0.3% higher. It drives inn from an ideal source, so the follower's out never sees M1's gate.

| first sizing, bench at tt, 3.3 V | loop gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) |
| --- | ---: | ---: | ---: | ---: |
| double injection at inn (committed) | 99.17 | 1647.96 | 70.96 | 3.005 |
| double injection at out | 99.17 | 1647.96 | 70.96 | 3.005 |
| L-C break at inn | 99.17 | 1653.53 | 71.63 | 3.005 |

| figure | what the bench prints |
| --- | --- |
| loop.gain_db | loop gain at 10 mHz, three decades below the dominant pole |
| loop.ugb_khz | frequency where the loop gain falls through 0 dB |
| loop.pm_deg | 180 degrees plus the loop gain's continuous phase there |
| loop.idd_ua | current through the op-amp's own 0 V source in its vdd, the reference included and the follower excluded |

The deck writes its operating point to loop_op.raw and its loop gain to loop_gain.txt. The bench's post, `python3 -m aresize.rails && python3 -m aresize.loop check`, voids the run when any node lies more than 0.1 V above vdd or below ground, and when the loop gain crosses 0 dB other than once. Both checks were written for the L-C break. A loop that is broken for AC can settle at DC into a state that no supply can reach, and a break capacitor of 1 F, as first drawn, left the AC solution of the first sizing noisy at ff -40 C, with false 0 dB crossings near 4 kHz and a margin read as 0 degrees. They are kept with the double injection. No .nodeset is used, and no run of the committed decks has been voided.

## Starting design at schematic level

`signoff run signoff/miller.toml` on 2026-12-25 on the starting design, with the mirror at 4/8 um, over the table's 11 corners and with the loop bench on the L-C break, gave SIGNOFF OPEN, with only the pending row miller:spec:run open (signoff's spec check errors on a table that has no binding row). Its five goals passed, and the miller_small_cc fault, a Miller capacitor of a ninth of the area, failed the phase-margin goal as it must.

| corner | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) | at 3.6 V (uA) |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 97.35 | 727.0 | 78.22 | 3.508 | 3.525 |
| tt_cold | 97.62 | 830.8 | 81.76 | 3.475 | 3.515 |
| tt_hot | 95.45 | 640.9 | 76.04 | 3.500 | 3.533 |
| ss_cold | 95.61 | 827.0 | 81.75 | 3.470 | 3.510 |
| ss_hot | 93.36 | 637.4 | 76.05 | 3.495 | 3.529 |
| ff_cold | 97.61 | 834.3 | 81.79 | 3.481 | 3.521 |
| ff_hot | 95.43 | 643.6 | 76.05 | 3.505 | 3.538 |
| sf_cold | 98.00 | 823.9 | 81.82 | 3.473 | 3.513 |
| sf_hot | 95.73 | 636.5 | 76.14 | 3.498 | 3.531 |
| fs_cold | 97.18 | 837.8 | 81.71 | 3.477 | 3.518 |
| fs_hot | 95.08 | 645.3 | 75.94 | 3.503 | 3.537 |
| row limit | at least 70 | at least 200 | at least 60 | at most 4 | at most 4 |

The table's corners run at their own supply (3.3 V at tt, 3.0 V elsewhere). The last column is our own stretch row at 3.6 V, because channel-length modulation raises the tail and load currents with the supply. Each row is a stretch row, so a [[goal]] on its worst schematic figure (spec.ROW.schematic) holds it at the row's limit in CI.

## Loop break against a step

The loop bench's figures were first compared with a second simulation, the closed-loop buffer's response to a 10 mV step on inp (benches/miller/step.sp), on the starting design while the bench still used the L-C break. A loop of two poles with the measured unity-gain frequency and phase margin predicts the 10 to 90% rise and the overshoot (`python3 -m aresize.loop UGB_KHZ PM_DEG`). At tt the L-C break gave 727.0 kHz and 78.22 degrees, for which the two-pole loop is overdamped (damping 1.08) with a rise of 373.6 ns and no overshoot. The step bench gave 374.2 ns and no overshoot.

A factor of two in frequency would predict 186.8 or 747 ns, and a phase of the wrong sign, read as a margin of 11.8 degrees, would predict 72% overshoot with ringing, so the comparison would catch either. The runs were `make miller-study` on 2026-12-25 and `python3 -m aresize.loop` with each corner's figures. The tables of the first and second sizing in the next section make the same comparison with the double injection.

## Crossings and output range

`make miller-study` runs the loop, step and input-sweep benches once outside CI at the crossings that the ranges allow, with the kit's resistor and capacitor corners set against the process. Its configuration is benches/miller/study.toml. On 2026-12-25 it ran on the starting design and on the first sizing with the loop bench on the L-C break, and again on the first sizing after the bench moved to double injection. For the second sizing its three `signoff sim ... --schematic` commands were run at 16:25 UTC the same day with two ngspice runs at a time (`-j 2`) and `--out build/signoff/miller_study2/BENCH`. The predicted rise and overshoot are `python3 -m aresize.loop UGB_KHZ PM_DEG` with each crossing's figures from that loop run. The margin with Rz at the kit's coefficients comes from the loop_warm command bench of signoff/miller.toml, added to a copy of study.toml under build/ and run the same way (`signoff sim ... loop_warm --schematic -j 2`).

Second sizing, loop by double injection:

| crossing | process, temperature | supply | res, cap | DC gain (dB) | unity-gain frequency (kHz) | phase margin, Rz flat (deg) | phase margin, Rz warm (deg) | supply current (uA) | step rise, predicted (ns) | step rise, simulated (ns) | overshoot, predicted and simulated (%) |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| typical | tt, 27 C | 3.3 V | nominal | 97.97 | 875.6 | 71.71 | 71.66 | 2.257 | 270.4 | 268.4 | 0.66, 0.30 |
| slow and cold | ss, -40 C | 3.0 V | nominal | 99.74 | 1057.1 | 75.05 | 77.24 | 2.234 | 238.6 | 241.7 | 0.01, 0.01 |
| slow and cold, passives high | ss, -40 C | 3.0 V | high | 99.74 | 948.3 | 79.31 | 81.99 | 2.234 | 294.2 | 298.6 | 0, 0 |
| slow and hot, passives high | ss, 85 C | 3.0 V | high | 95.97 | 665.6 | 73.67 | 72.08 | 2.249 | 368.3 | 368.3 | 0.13, 0.02 |
| fast and hot | ff, 85 C | 3.0 V | nominal | 95.40 | 748.3 | 69.83 | 68.54 | 2.255 | 307.8 | 299.4 | 1.53, 0.75 |
| fast and hot at high supply | ff, 85 C | 3.6 V | nominal | 95.90 | 759.8 | 69.81 | 68.50 | 2.274 | 303.1 | 295.0 | 1.54, 0.77 |
| fast and hot, passives low | ff, 85 C | 3.0 V | low | 95.40 | 841.2 | 65.71 | 64.69 | 2.255 | 262.0 | 246.0 | 4.19, 2.83 |
| fast and hot, passives high | ff, 85 C | 3.0 V | high | 95.40 | 669.4 | 73.60 | 72.01 | 2.255 | 365.8 | 365.3 | 0.14, 0.03 |

Every crossing meets the four rows with the second sizing, and the phase margin stays above 60 degrees both with Rz flat and with Rz warm. The least is 65.71 degrees flat and 64.69 warm, at ff 85 C with both passives low. The coefficient adds 2.2 to 2.7 degrees at -40 C and takes 1.0 to 1.6 at 85 C. The two-pole loop predicts the rise within 2.8% at every crossing but ff 85 C with both passives low, where it reads 6.5% long, and its overshoot lies above the step's by up to 1.36 points, the most at that same crossing. That is far inside the factor of two and the wrong sign that the comparison is there to catch. At every crossing the buffer follows within 10 mV over the whole input sweep from 0.2 to 2.0 V, the largest error inside it being 0.63 mV at ss -40 C.

First sizing, loop by double injection (the study run of 15:29 UTC, Rz flat):

| crossing | process, temperature | supply | res, cap | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) | step rise, predicted (ns) | step rise, simulated (ns) | overshoot, predicted and simulated (%) |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| typical | tt, 27 C | 3.3 V | nominal | 99.17 | 1648.0 | 70.96 | 3.005 | 142.0 | 145.1 | 0.97, 0.68 |
| slow and cold | ss, -40 C | 3.0 V | nominal | 100.84 | 1992.1 | 76.43 | 2.974 | 130.6 | 134.5 | 0, 0 |
| slow and cold, passives high | ss, -40 C | 3.0 V | high | 100.84 | 1824.3 | 82.86 | 2.974 | 166.3 | 171.2 | 0, 0 |
| slow and hot, passives high | ss, 85 C | 3.0 V | high | 97.01 | 1265.3 | 73.34 | 2.995 | 192.6 | 197.4 | 0.18, 0.11 |
| fast and hot | ff, 85 C | 3.0 V | nominal | 96.61 | 1410.0 | 67.71 | 3.003 | 159.3 | 159.5 | 2.80, 2.09 |
| fast and hot at high supply | ff, 85 C | 3.6 V | nominal | 97.20 | 1428.5 | 67.67 | 3.030 | 157.2 | 157.7 | 2.83, 2.13 |
| fast and hot, passives low | ff, 85 C | 3.0 V | low | 96.61 | 1570.3 | 61.68 | 3.003 | 136.3 | 132.2 | 7.35, 6.19 |
| fast and hot, passives high | ff, 85 C | 3.0 V | high | 96.61 | 1275.5 | 73.33 | 3.003 | 191.0 | 195.7 | 0.19, 0.13 |

The first sizing met the four rows at every crossing, with its least margin of 61.68 degrees at ff 85 C with both passives low, 0.72 degrees below the 62.40 that the L-C break read there. With Rz warm it gave 59.83 degrees at that crossing, its one figure below 60 over the 15 corners of signoff/miller.toml (the run at 16:32 UTC in the sized-design section). The two-pole loop predicted its step within 3.2% of rise, and at every crossing the buffer followed within 10 mV over the input sweep, the largest error inside it being 0.78 mV at ss -40 C.

Starting design, loop through the L-C break:

| crossing | process, temperature | supply | res, cap | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) | step rise, predicted (ns) | step rise, simulated (ns) | overshoot (%) |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| typical | tt, 27 C | 3.3 V | nominal | 97.35 | 727.0 | 78.22 | 3.508 | 373.6 | 374.2 | 0 |
| slow and cold | ss, -40 C | 3.0 V | nominal | 95.61 | 827.0 | 81.75 | 3.470 | 357.6 | 358.7 | 0 |
| slow and cold, passives high | ss, -40 C | 3.0 V | high | 95.61 | 740.6 | 85.10 | 3.470 | 429.6 | 430.9 | 0 |
| slow and hot, passives high | ss, 85 C | 3.0 V | high | 93.36 | 569.7 | 79.14 | 3.495 | 487.7 | 488.1 | 0 |
| fast and hot | ff, 85 C | 3.0 V | nominal | 95.43 | 643.6 | 76.05 | 3.505 | 400.7 | 397.3 | 0 |
| fast and hot at high supply | ff, 85 C | 3.6 V | nominal | 96.50 | 652.3 | 76.02 | 3.538 | 395.1 | 392.0 | 0 |
| fast and hot, passives low | ff, 85 C | 3.0 V | low | 95.43 | 725.4 | 72.66 | 3.505 | 331.7 | 320.5 | 0 |
| fast and hot, passives high | ff, 85 C | 3.0 V | high | 95.43 | 575.3 | 79.16 | 3.505 | 483.2 | 483.2 | 0 |

Every crossing meets the four rows. The least phase margin, 72.7 degrees, comes with low resistance and capacitance at ff 85 C, where Rz is smallest and the zero moves towards the right half plane. The high R with high C case at 85 C, which the design review did not run, keeps 79.2 degrees. The predicted and simulated rise agree within 3.4% at every crossing, and the two-pole loop predicts 0.35% overshoot at the least margin, where the step shows none.

The input sweep (benches/miller/range.sp) runs inp from 0.2 to 2.0 V in steps of 5 mV in the closed loop. For the starting design, at every crossing above, ss -40 C and ff 85 C among them, the follower's out stays within 10 mV of inp over the whole sweep, so the output range covers at least 0.2 to 2.0 V. The largest error inside it is 1.07 mV, at ss -40 C, where the error rises towards inp = 2.0 V and the op-amp's out nears the 3.0 V supply. The sweep was not taken past 2.0 V, so the upper end of the range is not known.

## Relations

aresize/blocks/miller.py predicts the loop's figures at one corner from aresize's own tables. The operating point closes the loop at DC: M8 sets VSG from the 1 uA reference, the follower's own relations give the gate voltage that puts its out at inp, M7 at that voltage sets the second stage's current and M6's VGS the first stage's output, and the tail voltage is solved with M5's current against the pair's VSG. Every device is then read at its own VGS and VDS, and the passives at the corner's temperature. `aresize relations miller --corner C` prints the operating point of every device and each figure with its terms.

The output conductance of every device includes the slope of BSIM's impact-ionisation current isub, which the model reports apart from gds. In the pair at ss 85 C it adds a third to gds, and without it the gain was 2.05 dB high at ss_hot.

The loop is taken in three parts, and the phase margin is 90 degrees less the lag of each where the loop gain falls through 0 dB:

- First stage, in closed form with the tail at half of inn. The current into first per volt on inn is the pair's direct half plus the half mirrored through M3 and M4, whose diode node gives a pole and, with the direct half, a zero at about twice its frequency.
- Second stage, first and out solved as a two-node network, with Rz and Cc in series between them, Cgdo6 beside them and the follower's gate on out. Its lag is counted beyond the 90 degrees of its integrator.
- Follower, one pole at its own bandwidth with its low-frequency gain.

The relation was rebuilt on 2026-12-25 (commit e00bc12) on four findings from ngspice runs made for that change:

- Overlaps. The tables' cgg, cgs and cgd are ngspice's intrinsic values and hold no overlap. ngspice gives cgso and cgdo of 1.28 and 1.17 fF a finger on M6 and about 0.86 and 0.85 fF on the PMOS. The relation reads the overlap parameters from the kit's model cards and takes them at each device's bias with BSIM4's capMod 2 expression (overlap() in miller.py). tests/test_miller.py holds them within 1% of ngspice on M1, M2, M4 and M6 at tt.
- Drain charge. No table holds Cdg, the saturated drain's charge following its gate, which puts right-half-plane zeros near gm/Cdg into the pair and M4 (about 30 MHz on the first sizing, 13 to 17 MHz on the second at tt). The relation takes Cdg = 0.4 Cgs, the 40/60 partition of xpart = 0. ngspice's Cdg over 0.4 Cgs is 0.93 for the PMOS and 1.05 to 1.10 for the NMOS at tt, ss_hot and ff_cold, and tests/test_miller.py holds it within 12% at tt.
- C1. The earlier relation put Cdb2 + Cdb4 (18.9 of its 26.6 fF on the first sizing at tt) on first, but the tables' cdb is dQd/dVb, a transcapacitance and not a node capacitance. A saturated drain's own capacitance is 0.0003 to 0.03 fF. C1 is now Cgg6 + Cgso6 + Cgdo2 + Cgdo4, 14.8 fF on the first sizing at tt, with Cgdo6 across first and out. The mirror's node falls from 149.8 to 121.8 fF on the same design, because it loses the cdb of M1 and M3 (18.9 fF) and the diode's Cdg (20.1 fF) and gains 11.0 fF of overlap.
- Follower's gate. Of its 49.9 fF (Cgg + Cgso + Cgdo at tt), 44.1 fF lies on the follower's source and follows out through the follower's own response, so the gate is only partly bootstrapped near the follower's pole.

The degrees of margin that each effect costs in ngspice, found by removing it alone, were recorded by the same runs with Cc at 10 and 6 um:

| effect removed | tt, Cc 10 | tt, Cc 6 | ss_hot, Cc 10 | ss_hot, Cc 6 | ff_cold, Cc 10 | ff_cold, Cc 6 |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| every overlap | 2.79 | 3.88 | 2.65 | 3.70 | 3.00 | 4.21 |
| Cdg of M2 and M4 | 4.53 | 7.60 | 4.49 | 7.56 | 4.55 | 7.64 |
| Cdg of M1 | 2.83 | 5.69 | 2.85 | 5.73 | 2.80 | 5.68 |

The junction capacitances cost 0.31 to 0.36 degrees at Cc 10 um and 0.53 to 0.60 at 6 um in the same runs, and the xhigh_po's cap_p2ps at most 0.11, so both are left out. The MIM subcircuit is a bare capacitor.

The comparison below is the first sizing with only Cc replaced, each corner at its own supply, run outside CI on 2026-12-25 with the loop bench by double injection (two ngspice runs at a time) and with the relation before and after the rebuild (the earlier one from commit ec629ef). The figures are the phase margin in ngspice and the relation's error, relation less ngspice.

| corner | Cc (um) | ngspice (deg) | earlier relation | relation |
| --- | ---: | ---: | ---: | ---: |
| tt | 14 x 14 | 70.96 | +2.44 | +0.30 |
| tt | 10 x 10 | 50.51 | +5.17 | +0.23 |
| tt | 6 x 6 | 15.25 | +12.40 | -0.22 |
| ss_hot | 14 x 14 | 67.74 | +2.57 | +0.30 |
| ss_hot | 10 x 10 | 47.56 | +5.43 | +0.22 |
| ss_hot | 6 x 6 | 13.07 | +12.88 | -0.26 |
| ff_cold | 14 x 14 | 76.41 | +2.05 | +0.15 |
| ff_cold | 10 x 10 | 55.75 | +4.60 | +0.14 |
| ff_cold | 6 x 6 | 19.32 | +11.52 | -0.24 |

The same run on the second sizing gave errors of +0.25 to +0.57 degrees at Cc 10 and 6 um (the earlier relation +4.88 to +14.11), and tests/test_miller.py holds them within 5 degrees there. Against the sign-off run of 16:23 UTC on the second sizing, the relation lies +0.11 to +0.37 degrees from ngspice at all 15 corners, where the earlier relation lay +1.79 to +3.35. The unity-gain frequency agrees within 1.7% at every point above. doc/predictions_miller.md compares the four figures at five corners (20 comparisons, no miss, the margin at most 0.33 degrees high, at ff_hot). On the starting design at Cc 0.5 and 1.0 pF at ss_hot and ff_cold (review row R9), the relation lies -0.10 to +0.21 degrees from ngspice's 62.69, 75.87, 69.44 and 81.63 degrees with the double injection, rerun on 2026-12-25.

### Hand calculation at tt

From the second sizing's operating point that `aresize relations miller --corner tt` prints on the tables of 2026-12-25, with ngspice's figures from the study's loop run at 16:25 UTC:

- First stage: gm2 = 2.3157 uS on gds2 + gds4 = 5.250 + 2.748 = 7.998 nS gives 289.5.
- Second stage: gm6 = 18.168 uS on gds6 + gds7 = 39.58 + 27.16 = 66.74 nS gives 272.2.
- A0 = 289.5 x 272.2 = 78,820, or 97.93 dB. With the follower's 0.99671 the loop gain is 97.90 dB, against 97.97 dB in ngspice.
- fu = 2.3157 uS / (2 pi x 0.4004 pF) = 920.4 kHz. The loop crosses 0 dB lower, at 872.2 kHz, against 875.6 kHz in ngspice.
- First stage's lag: the mirror's node (2.2965 uS on 120.93 fF) has its pole at 3.02 MHz, 16.1 degrees on the mirrored half. The drain charges put zeros in the right half plane at 17.3 MHz in the direct half (gm2 on Cdg2 = 21.3 fF) and at 16.5 MHz (gm4 on Cdg4 + Cgdo4 = 22.1 fF) and 13.1 MHz (gm1 on Cdg1 + 2 Cgdo1 = 28.1 fF) in the mirrored half, for 2.9, 3.0 and 3.8 degrees. The two halves carry equal current at low frequency, so the stage lags by about the mean of 2.9 and 22.9, or 12.9 degrees, against 12.71 from the relation.
- Second stage's lag: Rz = 88.3 kOhm against 1/gm6 = 55.0 kOhm puts the zero at 1 / (2 pi Cc (Rz - 1/gm6)) = 11.9 MHz in the left half plane, which gives back 4.2 degrees. With C1 + Cgdo6 = 25.9 fF on first and C2 + Cgdo6 + Cin - 0.99671 Cf = 11.7 fF on out, the pole at gm6 Cc / (2 pi (C1 C2 + Cc (C1 + C2))) = 75.4 MHz and that of Rz with C1 at 69.6 MHz take 0.7 degrees each, which leaves 2.8 degrees of lead, against 3.47 from the network.
- Follower: its pole at 5.646 MHz takes 8.78 degrees.
- PM = 90 - 12.71 + 3.47 - 8.78 = 71.98 degrees, against 71.71 in ngspice.

A dropped second stage would put the gain about 49 dB low, and a factor of two in Cc would halve fu, so either shows at once.

## Resistor temperature

The kit's xhigh_po body is a resistor whose value is an expression, and ngspice 45 applies no tc1 and tc2 to such a resistor (a known problem of the kit with ngspice). Rz therefore stays at 88.3 kOhm from -40 to 85 C in the tables and in the loop bench. Silicon is expected to follow the coefficients, so the margin is held with them as well.

tables.resistor_temperature() reads tc1 = -1.47e-3 - 5e-7 x rsheet and tc2 = 2.7e-6 about tnom = 25 C, and the effective length leff = l - 0.0592 um, from the kit's combined library. tables.PassiveCorner(..., warm=True) gives R(T) by scaling the drawn length so that the body matches, by 1.1720 at -40 C and 0.8615 at 85 C at the nominal 2000 Ohm/sq. tests/test_resistor_temperature.py compares the result with the kit's device drawn at the scaled length at -40 and 85 C.

The command bench loop_warm of signoff/miller.toml (`python3 -m aresize.resistor_temperature benches/miller/loop.sp`) writes the netlist with every xhigh_po length scaled for the corner's temperature and resistor corner, runs the loop bench on it with the same rail and crossing checks, and prints the bench's figures with rz_length_um and rz_scale. Its row phase_margin_warm is a stretch row of our own with a [[goal]] at 60 degrees, and the sizer holds it with the same 5 degrees as phase_margin. The loop_warm runs of 2026-12-25 drew Rz's 28 um as follows:

| temperature | resistor corner | scale on the body | drawn length (um) | corners |
| --- | --- | ---: | ---: | --- |
| 27 C | nominal | 0.9951 | 27.86 | tt |
| -40 C | nominal | 1.1720 | 32.81 | ss_cold and the table's other -40 C corners |
| -40 C | high | 1.1817 | 33.08 | ss_cold_hh |
| -40 C | low | 1.1622 | 32.53 | ff_cold_ll |
| 85 C | nominal | 0.8615 | 24.13 | ff_hot and the table's other 85 C corners |
| 85 C | high | 0.8525 | 23.88 | ss_hot_hh, ff_hot_hh |
| 85 C | low | 0.8705 | 24.38 | ff_hot_ll |

Over the 15 corners of signoff/miller.toml the second sizing keeps 64.69 to 81.99 degrees with Rz warm (sign-off at 16:23 UTC) and the first sizing 59.83 to 87.40 (the run at 16:32 UTC). Both least values fall at ff_hot_ll, where the flat margin is 65.71 and 61.68 degrees. There the relations put the second sizing's warm Rz at 65.4 kOhm against 1/gm6 of 65.2 kOhm, so its zero lies far out and gives back little phase.
