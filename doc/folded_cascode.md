# Folded-cascode op-amp

The folded-cascode op-amp takes the Miller op-amp's place in the buffer with the follower. Its out drives the follower's in, and the follower's out returns to inn. M1 and M2 are the PMOS input pair, in one n-well tied to tail and fed by the tail source M0. M1's gate is inp and its drain folds into the mirror's diode side, so inp is the non-inverting input (review row R11). The pair's drains fold into f1 and f2, the sources of the NMOS cascodes M5 and M6, which sit on the NMOS sinks M3 and M4. The load is a wide-swing PMOS cascode mirror, with the sources M9 and M10 gated from d1 and the cascodes M7 and M8 gated from vcp. Cout, the kit's MIM capacitor from out to vss, sets the dominant pole.

The 1 uA reference out of bp runs through Mref, a PMOS diode of two units, and M0 and Mfeed copy it at one unit each. Mfeed feeds the NMOS stack of Mcn over Mbn, which gives bn to the sinks and vcn, one VGS higher, to the NMOS cascodes. Msink copies bn into Mcp, a PMOS diode of four units in series, whose low W/L sets vcp low enough to leave M9 and M10 about 0.3 V.

designs/folded_cascode.toml is written by `aresize size folded_cascode`. The starting design, written by hand from the review's sizing, is kept as tests/cases/folded_cascode_start.toml. The two differ only in the input pair and Cout. The cell is laid out whole (Layout, below) and signed off on its extracted netlist.

## Ports

| port | direction | function |
| --- | --- | --- |
| inp | input | non-inverting input, gate of M1 on the mirror's diode side |
| inn | input | inverting input, gate of M2, tied to the follower's out in the buffer |
| out | output | drains of M6 and M8 and the top plate of Cout, to the follower's in |
| bp | input | 1 uA reference current out of the PMOS bias diode Mref |
| vdd | supply | PMOS sources and their n-well |
| vss | ground | NMOS sources, substrate and the bottom plate of Cout |

## Devices

Every transistor unit is one 4 um finger of the kit's 5 V devices. Parallel units are repeated instances in cells/folded_cascode.spice. Units in series share the gate and are chained through internal nodes (m3_1_1 and the like), so two 4/8 um units in series act as one 4/16 um device. A size is given as units in parallel x unit W/L in um, with the units in series after it.

| device | function | sized | starting design | drain, gate, source, body |
| --- | --- | --- | --- | --- |
| M0 | PMOS tail source | 1 x 4/8 | 1 x 4/8 | tail, bp, vdd, vdd |
| M1, M2 | PMOS input pair | 8 x 4/2 each | 4 x 4/4 each | f1 or f2, inp or inn, tail, tail |
| M3, M4 | NMOS sinks | 1 x 4/8, 2 in series, each | 1 x 4/8, 2 in series, each | f1 or f2, bn, vss, vss |
| M5, M6 | NMOS cascodes | 1 x 4/4 each | 1 x 4/4 each | d1 or out, vcn, f1 or f2, vss |
| M7, M8 | PMOS cascodes | 1 x 4/4 each | 1 x 4/4 each | d1 or out, vcp, p1 or p2, vdd |
| M9, M10 | PMOS mirror sources | 1 x 4/8 each | 1 x 4/8 each | p1 or p2, d1, vdd, vdd |
| Mref | PMOS reference diode | 2 x 4/8 | 2 x 4/8 | bp, bp, vdd, vdd |
| Mfeed | PMOS source of the vcn stack | 1 x 4/8 | 1 x 4/8 | vcn, bp, vdd, vdd |
| Mcn | NMOS diode, top of the vcn stack | 1 x 4/8 | 1 x 4/8 | vcn, vcn, bn, vss |
| Mbn | NMOS diode, bottom of the vcn stack | 1 x 4/8, 2 in series | 1 x 4/8, 2 in series | bn, bn, vss, vss |
| Msink | NMOS sink of the vcp stack | 1 x 4/8, 2 in series | 1 x 4/8, 2 in series | vcp, bn, vss, vss |
| Mcp | PMOS diode for vcp | 1 x 4/8, 4 in series | 1 x 4/8, 4 in series | vcp, vcp, vdd, vdd |
| Cout | MIM, sky130_fd_pr__cap_mim_m3_1 | 20 x 20 | 22.2 x 22.2 | top plate on out, bottom on vss |

The gates take 800 um^2 in both designs, because the pair's 8 x 4/2 um has the area of 4 x 4/4 um. Cout takes 400 um^2 against 493 um^2, so the sized design takes 1200 um^2 of gates and MIM against 1293 um^2. The relations put 812 fF on Cout at tt. The drawn cell takes 4167 um^2 (Layout, below).

## Budget

The reference sets 0.5 uA in each unit of Mref, and every one-unit copy of bp or bn carries the same. Each sink carries half the tail and one output branch, so 0.25 uA is left for each output branch. The sizer kept these currents. The table below gives them beside those of the closed-loop operating point of the sized design at tt 27 C and 3.3 V, read with `show m` after `op` in ngspice 45. The deck was the loop bench's for tt as `signoff sim` wrote it in the run of the five corners under Relations, with its control block replaced, run once on 2026-12-25 and not kept.

| branch | devices | design (uA) | operating point (uA) |
| --- | --- | ---: | ---: |
| reference | Mref | 1.0 | 1.000 |
| tail | M0 | 0.5 | 0.499 |
| input pair | M1, M2 | 0.25 each | 0.250 each |
| vcn stack | Mfeed, Mcn, Mbn | 0.5 | 0.498 |
| vcp stack | Mcp, Msink | 0.5 | 0.499 |
| output branch, diode side | M9, M7, M5 | 0.25 | 0.248 |
| output branch, out side | M10, M8, M6 | 0.25 | 0.248 |
| sinks | M3, M4 | 0.5 each | 0.498 each |
| from vdd | reference, tail, both stacks, both output branches | 3.0 | 2.993 |

The loop bench prints 2.9933 uA at tt for the same point. Channel-length modulation raises the current with the supply, to at most 3.017 uA at 3.6 V (ff 85 C), against the 4 uA of the supply_current row. M9 and M10 keep 0.32 V from source to drain at tt, 0.35 V at ff and fs 85 C and 0.276 to 0.277 V at ss and sf -40 C, read from the operating points of the same run.

## Sign-off

`signoff run signoff/folded_cascode.toml` on 2026-12-25 (after the layout below) ended SIGNOFF PASS, with drc, lvs (56 devices and 6 ports), pex, lef, rebuilt 7 of 7, spec 9 of 9 and faults 5 of 5. signoff extracts the drawn cell with wire resistance (parasitics = "rc", 509.4 fF and 1352 resistors of wiring) and runs every bench on that netlist, with the follower's schematic netlist as the load. It ran the table's 15 corners at their supply (3.3 V at tt, 3.0 V elsewhere), the supply-current row and our two own rows again at 3.6 V, and the offset row over 40 mismatch samples at tt. The table gives the worst extracted figure of each row beside the worst on the schematic from the schematic-level run of the same day, before the layout existed, and the sizer's worst prediction.

| row | limit | worst extracted | where | range | worst on the schematic | sizer's prediction |
| --- | --- | ---: | --- | --- | ---: | ---: |
| dc_gain | at least 70 dB | 97.01 dB | ss_hot | 97.01 to 99.25 dB | 97.00 dB | 97.03 dB |
| unity_gain_bandwidth | at least 200 kHz | 675.50 kHz | ss_hot_hh | 675.50 to 1099.0 kHz | 722.34 kHz | 731.6 kHz |
| phase_margin | at least 60 deg | 63.44 deg | ff_hot_ll | 63.44 to 69.63 deg | 65.98 deg | 67.27 deg |
| supply_current | at most 4 uA | 3.017 uA | ff_hot, 3.6 V | 2.960 to 3.017 uA | 3.017 uA | 3.017 uA |
| gain_high_output | at least 70 dB | 96.71 dB | ss_hot, inp = 1.4 V | 96.71 to 98.87 dB | 96.70 dB | 96.65 dB |
| offset_sigma | at most 4 mV | 3.384 mV | tt, sigma of 40 samples | | 3.420 mV | 2.95 mV |
| dc_gain_high_supply | at least 70 dB | 98.04 dB | ss_hot, 3.6 V | 98.04 to 100.24 dB | 98.04 dB | 98.14 dB |
| gain_high_output_high_supply | at least 70 dB | 98.56 dB | ss_hot, inp = 1.4 V, 3.6 V | 98.56 to 100.64 dB | 98.56 dB | 98.65 dB |

The wiring costs 2.5 degrees of margin at ff_hot_ll and 6.5% of unity-gain frequency at ss_hot_hh, and leaves the gain and current where they were. The offset's two 40-sample runs draw different samples, because the extracted netlist holds the dummies and other instance names. Their 3.384 and 3.420 mV lie within the scatter of a 40-sample estimate (about 11%), and an extraction of the same cell drawn 1.8 um wider, earlier the same day, gave 3.009 mV. The sizer's predictions were made for the schematic, so its margin and unity-gain frequency are 3.8 degrees and 8.3% above the extracted figures. The stretch row area is missed and printed as a note (4167 um^2 against at most 2000 um^2). The planted faults are caught:

- small_cout (Cout at a ninth of its area, 6.67 x 6.67 um, drawn again) fails phase_margin with -1.59 degrees at ff_hot_ll.
- self_biased_mirror (M7 and M8 gated from d1, drawn again) fails dc_gain with 65.25 dB at fs_hot.
- pair_not_centroid (the pair drawn AABBAABB in both rows) makes `aresize check-centroid folded_cascode` fail with the centroids 6600 nm apart in x.
- dropped_cascode_gain and dropped_folding_pole make `aresize predict folded_cascode` miss (Predictions, below).

Before the layout, the same configuration ran the schematic netlist with faults 2 of 2, and small_cout failed phase_margin/schematic with -5.77 degrees at ff_hot_ll.

## Layout

`aresize layout designs/folded_cascode.toml` draws build/gds/folded_cascode.gds, 59.2 x 70.4 um (4167 um^2 in the sign-off run above), from the design file's devices and its three [array] tables. The floorplan is in aresize/blocks/folded_cascode.py and the parts in aresize/layout.

| array | pattern, top row first | units | room |
| --- | --- | --- | --- |
| pair | ABBAABBA/BAABBAAB (A = M1, B = M2) | 16 PMOS 4/2 | n-well island on tail with its n+ ring, inside the p+ ladder's upper room |
| nmos | ABBA/RS/CNE (M3, M4, Mbn, Msink, M5, M6, Mcn) | M3 and M4 unit by unit, Mbn and Msink as stacks of two on shared diffusion | the p+ ladder's lower room on vss |
| pmos | FPTP/GKLH/QQQQ (Mfeed, Mref, M0, M7, M9, M10, M8, Mcp) | Mcp unit by unit | n-well on vdd with its n+ ring, 2.0 um from the pair's n-well (nwell.8) |

Every row ends in a dummy on each side, of its neighbour's size, with every terminal on the row's body net (tail, vss or vdd). The netlist writer reads the same patterns, so cells/folded_cascode.spice holds the 16 dummies, which LVS drops as shorted. A letter counted fingers times stands for a finger with its series units on shared diffusion, and a letter counted fingers x series times for one series unit, which the router joins to the next through the node between them (m3_1_1 and the like). The pair is a cross-quad, so M1's and M2's gate centroids coincide. M3 and M4 stand as ABBA, and the mirror sources M9 and M10 have one unit each, so they stand side by side and their centroids lie one unit pitch apart.

Each row's gates rise to a channel above it and its sources and drains fall to a channel below it, so a stack of rows alternates rows and channels inside its ring, and the ring's met1 is a pin on the outer channels. In each channel the left-edge algorithm gives each net one met2 track, ordered where a pin from above and a pin from below of different nets stand within 460 nm of each other. A net with pins in several channels gets a met3 trunk at an x of its own, with a via2 on its track in each. The nets come from the design file, so the same description drives the layout and LVS. Cout stands beside the pair in the ladder's upper room, with its top plate strapped on met4 to out's trunk and its bottom plate's met2 strap on the ladder's right side. Every port is labelled on metal in the top cell.

`aresize check-centroid folded_cascode` reads the GDS, finds every gate on inp and on inn inside the n-well that holds both, and requires their area-weighted centroids within 5 nm in x and in y. On the committed design, `make check-centroid` on 2026-12-25 gave 0.000 nm in both, with both centroids at (18.020, 30.695) um. The GDS tracing behind it is the one that the ring check, the LEF's antenna areas and the junction study use (aresize/layout/nets.py).

The cell is 2.08 times the stretch row. Cout's capm alone takes 400 um^2 and the gates 800 um^2. The rest goes to the dummies (16 units, 352 um^2 of gate), the unit gaps, the 4/8 um units laid side by side in rows of equal length, the channels and the rings. No tighter floorplan was tried.

## Crossings on the extracted netlist

We ran the study's loop crossings and the start-up at sf -40 C once more on the extracted netlist of the committed layout, outside CI, before taking the corners as closed. benches/folded_cascode/study.toml names the drawn cell (build/gds/folded_cascode.gds) with parasitics = "rc", so `signoff sim` without --schematic extracts it as the sign-off does (56 devices with the dummies, 1352 resistors and 433 capacitors of wiring) and runs each bench on that netlist with the follower's schematic netlist as the load. The run was `taskset -c 4-5 make -o layout folded-cascode-crossings` on 2026-12-25 in ngspice 45, two runs at a time, which gives these two commands:

```
signoff sim benches/folded_cascode/study.toml loop -j 2 --out build/signoff/fc_cross_loop
signoff sim benches/folded_cascode/study.toml startup -j 2 --corner sf_cold --out build/signoff/fc_cross_startup
```

`-o layout` left the drawn cell as it stood. On the same day it differed from a fresh `aresize layout designs/folded_cascode.toml` only in the GDS's date stamps. For comparison, both commands were run again with --schematic into build/signoff/fc_cross_schematic_loop and build/signoff/fc_cross_schematic_startup, and gave the same figures as the study of the sized design (below).

### Loop

The loop bench ran at every crossing of study.toml at its own supply, with inp at 1.2 V and again at 1.4 V, 30 runs in all. Every run passed the rail check and crossed 0 dB once.

| crossing | process, temperature | supply | res, cap | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) | gain at inp = 1.4 V (dB) |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| typical | tt, 27 C | 3.3 V | nominal | 99.25 | 857.24 | 66.30 | 2.993 | 99.61 |
| slow and cold at high supply | ss, -40 C | 3.6 V | nominal | 99.63 | 992.43 | 67.28 | 2.991 | 99.78 |
| fast and hot | ff, 85 C | 3.0 V | nominal | 97.58 | 754.62 | 66.10 | 2.993 | 97.75 |
| fast and hot at high supply | ff, 85 C | 3.6 V | nominal | 98.53 | 762.86 | 65.94 | 3.017 | 99.43 |
| slow and cold, passives low | ss, -40 C | 3.0 V | low | 98.40 | 1089.9 | 64.94 | 2.960 | 97.53 |
| slow and hot, passives low | ss, 85 C | 3.0 V | low | 97.01 | 832.79 | 63.32 | 2.986 | 96.71 |
| fast and cold, passives high | ff, -40 C | 3.0 V | high | 99.03 | 889.93 | 69.77 | 2.969 | 98.59 |
| fast and hot, passives high | ff, 85 C | 3.0 V | high | 97.58 | 680.89 | 68.41 | 2.993 | 97.75 |
| sf hot, passives low | sf, 85 C | 3.0 V | low | 97.68 | 832.82 | 63.47 | 2.991 | 97.98 |
| sf hot, passives high | sf, 85 C | 3.0 V | high | 97.68 | 675.37 | 68.43 | 2.991 | 97.98 |
| fs hot, passives low | fs, 85 C | 3.0 V | low | 97.40 | 840.33 | 63.28 | 2.988 | 97.08 |
| fs hot, passives high | fs, 85 C | 3.0 V | high | 97.40 | 681.55 | 68.28 | 2.988 | 97.08 |
| slow and cold | ss, -40 C | 3.0 V | nominal | 98.40 | 979.06 | 67.44 | 2.960 | 97.53 |
| sf cold | sf, -40 C | 3.0 V | nominal | 99.17 | 977.24 | 67.61 | 2.967 | 98.87 |
| fs cold | fs, -40 C | 3.0 V | nominal | 98.74 | 989.32 | 67.42 | 2.962 | 97.65 |
| row limit | | | | at least 70 | at least 200 | at least 60 | at most 4 | at least 70 |

Every crossing meets every row. The worst figure of each row is given below beside the worst of the schematic run over the same crossings, which fell at the same crossing for every row.

| row | limit | worst extracted | where | range | worst on the schematic |
| --- | --- | ---: | --- | --- | ---: |
| dc_gain | at least 70 dB | 97.01 dB | ss_hot_ll | 97.01 to 99.63 dB | 97.00 dB |
| unity_gain_bandwidth | at least 200 kHz | 675.37 kHz | sf_hot_hh | 675.37 to 1089.9 kHz | 721.63 kHz |
| phase_margin | at least 60 deg | 63.28 deg | fs_hot_ll | 63.28 to 69.77 deg | 65.91 deg |
| supply_current | at most 4 uA | 3.017 uA | ff_hot_high_supply | 2.960 to 3.017 uA | 3.017 uA |
| gain_high_output | at least 70 dB | 96.71 dB | ss_hot_ll, inp = 1.4 V | 96.71 to 99.78 dB | 96.70 dB |

The phase margin is the row with the least room, 3.28 degrees at fs 85 C with low capacitance. That is 0.16 degrees under the sign-off's worst over the table's corners (63.44 degrees at ff_hot_ll), and sf and ss at 85 C with low capacitance lie within 0.2 degrees of it. The least unity-gain frequency, at sf 85 C with high capacitance, is within 0.02% of the sign-off's at ss_hot_hh. Against the schematic, the wiring takes 2.3 to 2.7 degrees of margin and 6.4 to 8.4% of unity-gain frequency at every crossing, and moves the gain by at most 0.013 dB and the current by at most 0.3 nA.

At fs -40 C with inp at 1.4 V, ngspice's dynamic gmin stepping failed in each of the run's three analyses, and true gmin stepping then found the operating point. No other run on either netlist needed it.

### Start-up

The start-up bench ran at sf -40 C on both supply ramps, the startup_bias row's ramps. The last column gives the same time on the schematic.

| ramp | largest node difference (mV) | supply current at the end (uA) | difference from the operating point (nA) | fout within 10 mV from (us) | vdd then (V) | on the schematic (us) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| 1 us | 0.00068 (vcp) | 2.967 | 0.0004 | 5.51 | 3.00 | 4.79 |
| 20 us | 0.000014 (d1) | 2.967 | 0.0004 | 17.61 | 2.64 | 16.99 |

Every bias branch starts on both ramps. Each bias node ends within 0.7 uV of its operating point against the row's 10 mV, the supply current ends at the full 2.967 uA, and the rail check passed on both runs. On the 20 us ramp the buffer follows from 2.64 V of supply, and on the 1 us ramp 4.5 us after the supply is full. The extracted netlist follows 0.72 us later than the schematic on the fast ramp and 0.62 us later on the slow one. We did not look further into that difference, because no row covers the time to follow.

### Not run

- The start-up at fs -40 C, the row's other corner, and at 3.6 V or hot, on the extracted netlist.
- The range bench and the input sweep on the extracted netlist.
- The passive crossings at 3.6 V.
- The offset at any crossing.

## Sizing

`aresize size folded_cascode` judges each candidate with the relations (below) at every corner of the table and writes the least area of gates and MIM that meets every binding row. Every current source and bias unit is 4/8 um, and Mcp stays at four units in series. The candidates span:

- Mref at 2 or 4 units, each copy one unit, so 0.5 or 0.25 uA a branch
- the pair at 2, 4 or 8 fingers a side, at L = 2 or 4 um
- the sinks, their bias diode Mbn and the vcp stack's sink Msink at 1, 2 or 3 units in series, one count for all, so that bn copies exactly
- the mirror sources M9 and M10 at 1 or 2 units in series
- the four cascodes at L = 2 or 4 um
- Cout from 8 to 24 um square in steps of 2 um

That gives 1296 candidates. Each row is judged at the corner's supply or at the row's own (3.0 and 3.6 V for the supply current, 3.0 V for gain_high_output, 3.6 V for our two rows), with inp at 1.4 V where the row sets it. A candidate passes only with a margin on every row, the tolerance to which `aresize predict folded_cascode` holds the figure to ngspice: 1.5 dB of gain, 10% of unity-gain frequency, 5 degrees of margin, 3% of current, and 25% on the Pelgrom offset sigma, whose 40-sample estimate scatters by about 11%. In the chosen design the offset row binds, 1.2% beyond its margin, and the phase margin follows at 3.8%.

### Our own rows at 3.6 V

The first sizing chose 1168 um^2, the design above with all four cascodes at 4/2 um. The table's gain rows are judged at each corner's own supply, so none of them asked for the gain at 3.6 V. The study below, run on that design with `make folded-cascode-study FOLDED_CASCODE_OUT=build/signoff/fc_study_sized`, found a loop gain of 58.98 dB at ss -40 C and 3.6 V, and 63.20 dB there with inp = 1.4 V. Every other crossing kept at least 76.19 dB of loop gain. The relations had predicted the point at 58.81 dB (folded_cascode.explain on the first sizing's design file, written under build/ and not kept, at ss_cold and 3.6 V). They give M8, at 4/2 um with 1.19 V from source to drain, an impact-ionisation slope (isub) of 6.47 nS beside its gds of 24.2 nS. That current leaves through the body, so the cascode does not multiply its conductance, and the PMOS side's output resistance falls to 0.154 GOhm against 22.1 GOhm on the NMOS side. At 4/4 um the slope is 2e-10 nS at the same point and the PMOS side holds 33.0 GOhm.

signoff/folded_cascode.toml therefore holds two rows of our own, dc_gain_high_supply and gain_high_output_high_supply, each at least 70 dB at 3.6 V at every corner, the second with inp = 1.4 V. Both are binding, so the sizer judges them. With them the sizer chose the design above at 1200 um^2, with the cascodes at L = 4 um.

`time python3 -m aresize size folded_cascode --jobs 8 --out build/t2` took 18.8 s of wall time and 50 s of user time on 2026-12-25 at 18:00 UTC (one-minute load average about 3.7 from the runs just before). It reported 1200 um^2 after 861 candidates, those of that area or less, and wrote a file equal to designs/folded_cascode.toml. The processes judge 128 candidates each before they look for a pass, so the first round covers 1024, and the rows are judged with the offset and the margin first and the supply current last. Before that order and round size, the same sizing took 30.0 to 37.2 s.

## Study of the sized design

benches/folded_cascode/study.toml runs the loop bench outside CI at the crossings that the ranges allow and the locked table leaves out. These are ss at -40 C and 3.6 V, ff at 85 C and 3.6 V, and the kit's MIM corner set against the process (ss with both passives low, ff with both high, each at -40 and 85 C, and sf and fs with both passive corners at 85 C). ff at 85 C and 3.0 V is run too, although the table holds it as ff_hot. The file also holds tt and the table's ss, sf and fs corners at -40 C for the input sweep and the start-up. Every row of the table but the offset is checked at each, with gain_high_output (inp = 1.4 V) at the crossing's own supply. The run on the sized design was `make folded-cascode-study FOLDED_CASCODE_OUT=build/signoff/fc_study_sized2` on 2026-12-25, and every figure in this section is read from the loop, range, sweep and startup folders under it.

### Crossings

| crossing | process, temperature | supply | res, cap | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) | gain at inp = 1.4 V (dB) |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| typical | tt, 27 C | 3.3 V | nominal | 99.25 | 925.0 | 68.85 | 2.993 | 99.60 |
| slow and cold at high supply | ss, -40 C | 3.6 V | nominal | 99.62 | 1073.2 | 69.72 | 2.992 | 99.77 |
| fast and hot | ff, 85 C | 3.0 V | nominal | 97.57 | 812.9 | 68.64 | 2.993 | 97.75 |
| fast and hot at high supply | ff, 85 C | 3.6 V | nominal | 98.52 | 822.0 | 68.47 | 3.017 | 99.42 |
| slow and cold, passives low | ss, -40 C | 3.0 V | low | 98.39 | 1190.1 | 67.38 | 2.960 | 97.52 |
| slow and hot, passives low | ss, 85 C | 3.0 V | low | 97.00 | 907.1 | 66.02 | 2.986 | 96.70 |
| fast and cold, passives high | ff, -40 C | 3.0 V | high | 99.02 | 953.4 | 72.05 | 2.969 | 98.58 |
| fast and hot, passives high | ff, 85 C | 3.0 V | high | 97.57 | 727.6 | 70.90 | 2.993 | 97.75 |
| sf hot, passives low | sf, 85 C | 3.0 V | low | 97.68 | 906.2 | 66.07 | 2.991 | 97.97 |
| sf hot, passives high | sf, 85 C | 3.0 V | high | 97.68 | 721.6 | 70.97 | 2.991 | 97.97 |
| fs hot, passives low | fs, 85 C | 3.0 V | low | 97.39 | 915.1 | 65.91 | 2.988 | 97.07 |
| fs hot, passives high | fs, 85 C | 3.0 V | high | 97.39 | 728.9 | 70.84 | 2.988 | 97.07 |
| row limit | | | | at least 70 | at least 200 | at least 60 | at most 4 | at least 70 |

Every crossing meets every row it was run against, and no run was voided by the rail check or by the loop check. The least margin, 65.91 degrees at fs 85 C with low capacitance, and the least unity-gain frequency, 721.6 kHz at sf 85 C with high capacitance, lie within 0.1 degrees and 0.1% of the table's worst (65.98 degrees at ff_hot_ll and 722.34 kHz at ss_hot_hh). The least gain, 97.00 dB at ss 85 C, equals the table's at ss_hot. At ss -40 C and 3.6 V, the crossing that the first sizing missed, the gain is now 99.62 dB, and 99.77 dB at inp = 1.4 V. Our own rows cover that point, since ss_cold is a corner of the table. Neither the op-amp nor the follower holds a resistor, so the passive corners act through Cout alone. Against the table's corners at 85 C with nominal passives (ss_hot, ff_hot, sf_hot and fs_hot in the sign-off run), low capacitance raises the unity-gain frequency by 12.4% and takes 2.7 degrees of margin, and high capacitance lowers it by 10.5% and adds 2.3 degrees. The gain does not move.

### Input sweep

The loop bench was run with inp from 1.2 to 2.0 V in steps of 0.05 V (`--at inp=...`) at sf and ss -40 C and 3.0 V, the corners where the review found the headroom tightest (review rows R10 and R14). The columns give the loop gain, the op-amp's out, the voltage across the tail source M0 (vdd less tail) and across the output cascode M8 (p2 less out), all from the same closed-loop operating point (each run's loop_op.raw).

| inp (V) | sf -40 C gain (dB) | out (V) | M0 (mV) | M8 (mV) | ss -40 C gain (dB) | out (V) | M0 (mV) | M8 (mV) |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 1.20 | 99.16 | 1.984 | 661 | 740 | 98.39 | 2.099 | 703 | 625 |
| 1.40 | 98.85 | 2.185 | 463 | 540 | 97.52 | 2.299 | 505 | 425 |
| 1.50 | 98.24 | 2.285 | 364 | 440 | 96.12 | 2.399 | 406 | 325 |
| 1.60 | 96.80 | 2.386 | 265 | 340 | 91.59 | 2.500 | 307 | 226 |
| 1.65 | 95.18 | 2.436 | 215 | 291 | 85.35 | 2.550 | 257 | 176 |
| 1.70 | 91.73 | 2.486 | 168 | 243 | 73.64 | 2.600 | 208 | 128 |
| 1.75 | 84.04 | 2.536 | 123 | 197 | 59.20 | 2.650 | 161 | 86 |
| 1.80 | 69.61 | 2.586 | 83 | 155 | 47.26 | 2.700 | 117 | 59 |
| 1.85 | 49.94 | 2.636 | 50 | 117 | 33.85 | 2.750 | 78 | 44 |
| 1.90 | 31.11 | 2.685 | 25 | 86 | 18.02 | 2.795 | 47 | 37 |

The loop gain stays above 70 dB up to inp = 1.75 V at sf -40 C, where it is 84.04 dB, and up to 1.70 V at ss -40 C, where it is 73.64 dB. The next step misses at both (69.61 dB at 1.80 V and 59.20 dB at 1.75 V). These are the starting design's last passing points, now with more gain in hand. At the table's 1.4 V the gain is 98.85 and 97.52 dB, so gain_high_output holds with at least 0.35 V of inp to spare at sf -40 C and 0.30 V at ss -40 C. The pair at 8 x 4/2 um needs some 70 mV less VSG than at 4 x 4/4 um, so M0 keeps that much more for the same inp (661 against 592 mV at sf -40 C and 1.2 V). At sf -40 C the tail source still runs out first, with 83 mV across M0 at 1.80 V against 155 mV across M8, as review row R14 found. At ss -40 C the follower's shift is larger (out less inp is 0.90 V against 0.785 V), so out sits higher for the same inp, and there the output cascode M8 now runs out first, with 86 mV at 1.75 V against 161 mV across M0. The sweep ran on to 2.0 V, where the gain is 5.73 dB (sf) and 2.44 dB (ss).

### Input range

The input-range bench (benches/folded_cascode/range.sp, inp from 0.2 to 2.6 V in 5 mV steps) ran at every corner of the study. The follower's out stays within 10 mV of inp from the sweep's first point, 0.2 V, at every corner but three hot ones:

- fs 85 C, from 0.37 V with either passive corner
- ff 85 C, from 0.285 V at 3.0 and 3.6 V and with high passives
- ss 85 C with low passives, from 0.24 V

The starting design followed from 0.2 V at all of these but fs 85 C, where it began at 0.295 V. No row of the table covers the low end, and it was not examined further. The upper end at 3.0 V lies between 1.915 V (ss -40 C) and 2.16 V (ff 85 C). It is 2.34 V at tt and 3.3 V and 2.515 V at ss -40 C and 3.6 V, and at ff 85 C and 3.6 V the buffer follows to the sweep's last point, 2.6 V. At sf and ss -40 C and 3.0 V it follows up to 1.95 and 1.915 V, well past the 70 dB points of the sweep, because the error stays under 10 mV until the loop gain has fallen to some 10 to 20 dB.

### Start-up

benches/folded_cascode/startup.sp, generated from benches/templates/folded_cascode/startup.sp by `aresize benches folded_cascode`, closes the buffer as the offset bench does, holds inp at 1.2 V, and ramps vdd from 0 to 3.0 V in ramp_us (1 or 20 us, set with `--at ramp_us=...`). The transient runs to 120 us in steps of at most 20 ns. The references give their 1 uA only with headroom (a tanh of the voltage across them over 50 mV), as the mirrors that would feed them do. Ideal sources would pull bp below ground and push bn above vdd while the supply is low, a state that no reference can reach.

The deck first writes the operating point at full supply to loop_op.raw, which the rail check reads. It then prints the final value of bp, bn, vcn, vcp, tail, d1, out and fout less its value at that operating point (in mV) and their largest magnitude (worst_mv), the op-amp's supply current averaged over the last 10 us and its difference from the operating point, and the last time at which fout lies more than 10 mV from inp with the supply at that time. The current is averaged because trapezoidal integration leaves it alternating from step to step after the 1 us ramp. The differences from the operating point cannot show a branch that is dead in both the operating point and the transient, so the current is printed as well. The study's own row startup_bias holds worst_mv under 10 mV at sf and fs -40 C.

| corner | ramp | largest node difference (mV) | supply current at the end (uA) | difference from the operating point (nA) | fout within 10 mV from (us) | vdd then (V) |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| sf, -40 C | 1 us | 0.00019 (d1) | 2.967 | 0.0003 | 4.79 | 3.00 |
| sf, -40 C | 20 us | 0.0000028 (d1) | 2.967 | 0.0003 | 16.99 | 2.55 |
| fs, -40 C | 1 us | 0.00015 (vcp) | 2.963 | 0.0004 | 4.83 | 3.00 |
| fs, -40 C | 20 us | 0.0000025 (d1) | 2.963 | 0.0004 | 19.27 | 2.89 |

Every bias branch starts on both ramps at both corners. Each bias node ends within 0.2 uV of its operating point, the supply current ends at the full 2.96 to 2.97 uA of the budget, and the rail check passed on all four runs. On the 20 us ramp the buffer follows before the supply reaches 3.0 V, from 2.55 V at sf -40 C and 2.89 V at fs -40 C. On the 1 us ramp it follows 3.8 us after the supply is full, close to the 3.2 us that the tail's 0.5 uA needs to slew the 0.81 pF on out to 2 V.

## Study of the starting design

The following was run on the starting design, then designs/folded_cascode.toml and now tests/cases/folded_cascode_start.toml, and is kept as it stood. Its sign-off run of 2026-12-25 gave the worst figures in the sign-off table above. At tt and 3.3 V the loop gave 101.56 dB, 682.56 kHz, 74.25 degrees and 2.993 uA, small_cout failed phase_margin/schematic with 4.39 degrees at ff_hot_ll, and self_biased_mirror failed dc_gain/schematic with 64.19 dB at fs_hot. The study was `taskset -c 4-7 make folded-cascode-study` on 2026-12-25, with its figures in build/signoff/folded_cascode_study and the benches as described above. The loop bench at the table's sf and fs corners gave each its least gain, unity-gain frequency and margin at 85 C, which is why their crossings are run hot.

### Crossings

| crossing | process, temperature | supply | res, cap | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) | gain at inp = 1.4 V (dB) |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| typical | tt, 27 C | 3.3 V | nominal | 101.56 | 682.6 | 74.25 | 2.993 | 101.29 |
| slow and cold at high supply | ss, -40 C | 3.6 V | nominal | 102.58 | 818.6 | 74.40 | 2.992 | 102.38 |
| fast and hot | ff, 85 C | 3.0 V | nominal | 99.77 | 591.7 | 74.32 | 2.993 | 99.14 |
| fast and hot at high supply | ff, 85 C | 3.6 V | nominal | 101.23 | 598.1 | 74.20 | 3.017 | 101.47 |
| slow and cold, passives low | ss, -40 C | 3.0 V | low | 100.76 | 910.0 | 72.55 | 2.960 | 99.26 |
| slow and hot, passives low | ss, 85 C | 3.0 V | low | 99.62 | 662.2 | 72.31 | 2.986 | 98.66 |
| fast and cold, passives high | ff, -40 C | 3.0 V | high | 100.98 | 728.9 | 76.19 | 2.969 | 99.91 |
| fast and hot, passives high | ff, 85 C | 3.0 V | high | 99.77 | 528.4 | 76.01 | 2.993 | 99.14 |
| sf hot, passives low | sf, 85 C | 3.0 V | low | 99.92 | 661.2 | 72.37 | 2.991 | 99.42 |
| sf hot, passives high | sf, 85 C | 3.0 V | high | 99.92 | 523.8 | 76.07 | 2.991 | 99.42 |
| fs hot, passives low | fs, 85 C | 3.0 V | low | 99.39 | 668.0 | 72.25 | 2.988 | 98.21 |
| fs hot, passives high | fs, 85 C | 3.0 V | high | 99.39 | 529.3 | 75.97 | 2.988 | 98.21 |
| row limit | | | | at least 70 | at least 200 | at least 60 | at most 4 | at least 70 |

Every crossing meets every row it was run against. The least margin, 72.25 degrees at fs 85 C with low capacitance, and the least unity-gain frequency, 523.8 kHz at sf 85 C with high capacitance, lie within 0.1 degrees and 0.2% of the table's worst (72.31 degrees at ff_hot_ll and 524.64 kHz at ss_hot_hh). Neither the op-amp nor the follower holds a resistor, so the passive corners act through Cout alone. Against sf and fs at 85 C with nominal passives they move the unity-gain frequency by 11 to 13% and the margin by about 2 degrees each way, and leave the gain unchanged. No run was voided by the rail check or by the loop check.

The input-range bench (benches/folded_cascode/range.sp, inp from 0.2 to 2.6 V in 5 mV steps) ran at the same corners. The follower's out stays within 10 mV of inp from the sweep's first point, 0.2 V, at every corner but fs 85 C, where it follows only from 0.295 V with either passive corner. The upper end at 3.0 V lies between 1.88 V (ss -40 C) and 2.11 V (ff 85 C). It is 2.30 V at tt and 3.3 V, and 2.48 V (ss -40 C) and 2.60 V (ff 85 C) at 3.6 V. No row of the table covers the input range, and the low end at fs 85 C was not examined further.

### Input sweep

The loop bench was run with inp from 1.2 to 2.0 V in steps of 0.05 V (`--at inp=...`) at sf and ss -40 C and 3.0 V, the corners where the review found the headroom tightest (review rows R10 and R14). The columns give the loop gain, the op-amp's out, the voltage across the tail source M0 (vdd less tail) and across the output cascode M8 (p2 less out), all from the same closed-loop operating point.

| inp (V) | sf -40 C gain (dB) | out (V) | M0 (mV) | M8 (mV) | ss -40 C gain (dB) | out (V) | M0 (mV) | M8 (mV) |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 1.20 | 101.13 | 1.984 | 592 | 740 | 100.76 | 2.099 | 632 | 625 |
| 1.40 | 100.19 | 2.185 | 392 | 540 | 99.26 | 2.299 | 433 | 425 |
| 1.50 | 99.22 | 2.285 | 293 | 440 | 97.34 | 2.399 | 333 | 326 |
| 1.60 | 96.94 | 2.386 | 194 | 341 | 91.76 | 2.500 | 234 | 226 |
| 1.65 | 93.87 | 2.436 | 147 | 294 | 84.48 | 2.550 | 185 | 178 |
| 1.70 | 87.56 | 2.486 | 105 | 250 | 71.11 | 2.600 | 139 | 132 |
| 1.75 | 76.44 | 2.536 | 68 | 208 | 54.24 | 2.650 | 98 | 94 |
| 1.80 | 59.32 | 2.586 | 39 | 166 | 38.93 | 2.700 | 62 | 68 |
| 1.85 | 37.98 | 2.636 | 18 | 126 | 23.06 | 2.747 | 35 | 53 |
| 1.90 | 19.02 | 2.681 | 7 | 93 | 9.69 | 2.783 | 18 | 45 |

The loop gain stays above 70 dB up to inp = 1.75 V at sf -40 C and up to 1.70 V at ss -40 C, where it is 71.11 dB. The next step misses at both (59.32 dB at 1.80 V and 54.24 dB at 1.75 V). At the table's 1.4 V the gain is 100.19 and 99.26 dB, so the gain_high_output row holds with at least 0.35 V of inp to spare at sf -40 C and 0.30 V at ss -40 C. At sf -40 C the tail source runs out first, with 68 mV across M0 at 1.75 V against 208 mV across M8, as review row R14 found. At ss -40 C the follower's shift is larger (out less inp is 0.90 V against 0.78 V), so out sits higher for the same inp, and M0 and M8 run out together, with 139 and 132 mV at 1.70 V. The sweep ran on to 2.0 V, where the gain is 2.83 dB (sf) and 1.27 dB (ss).

The range bench at the same two corners keeps the follower's out within 10 mV of inp up to 1.915 V (sf -40 C) and 1.88 V (ss -40 C), well past the 70 dB points, because the error stays under 10 mV until the loop gain has fallen to roughly 10 to 20 dB.

### Start-up

The start-up bench ran at sf and fs -40 C. After the 1 us ramp trapezoidal integration left the supply current alternating by about 32 nA from step to step, while every node voltage was steady.

| corner | ramp | largest node difference (mV) | supply current at the end (uA) | difference from the operating point (nA) | fout within 10 mV from (us) | vdd then (V) |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| sf, -40 C | 1 us | 0.00025 (d1) | 2.967 | -0.0004 | 5.61 | 3.00 |
| sf, -40 C | 20 us | 0.0000012 (d1) | 2.967 | -0.0004 | 17.33 | 2.60 |
| fs, -40 C | 1 us | 0.00014 (vcp) | 2.963 | -0.0004 | 5.71 | 3.00 |
| fs, -40 C | 20 us | 0.0000011 (d1) | 2.963 | -0.0004 | 19.63 | 2.94 |

Every bias branch starts on both ramps at both corners. Each bias node ends within 0.25 uV of its operating point, the supply current ends at the full 2.96 to 2.97 uA of the budget, and the rail check passed on all four runs. On the 20 us ramp the buffer follows before the supply reaches 3.0 V, from 2.60 V at sf -40 C and 2.94 V at fs -40 C. On the 1 us ramp it follows 4.6 to 4.7 us after the supply is full, close to the 4 us that the tail's 0.5 uA needs to slew the 1 pF of Cout to 2 V.

As a check of the deck itself, a copy of the 20 us run at sf -40 C with vcn pulled to ground through a 1 kOhm switch during the transient only printed vcn_mv = -2278, worst_mv = 2278 and 1.519 uA, with fout never settling (120 us), so the row would have missed. A second copy that printed every node's extremes during the 1 us ramp at sf -40 C found none more than 18 mV outside 0 V to vdd. Both copies were run once in ngspice 45 on 2026-12-25 and are not kept.

## Relations

aresize/blocks/folded_cascode.py predicts the loop's figures at one corner from aresize's own tables, and `aresize relations folded_cascode --corner C` prints every device's operating point and each figure with its terms. The operating point closes the loop at DC:

- Mref's VSG carries the reference. Mfeed's copy runs down Mcn over Mbn, which sets bn and vcn, and Msink on bn runs into the Mcp diode, which sets vcp.
- The follower's own relations give the gate voltage that puts its out at inp, so out is fixed.
- The loop sets M9's gate. At each trial the two PMOS branches are solved against out and d1, the folding nodes under M5 and M6 at those currents, the sinks' currents at f1 and f2, and the tail from M1 at its share. The gate is found where M0 feeds both sides of the pair.
- inn then follows from M2 at its side's current, so its distance from inp is the systematic offset (under 10 uV at 3.3 V).

A device with `series = N` is a stack of units. Its inner nodes are solved so that every unit carries the same current, each unit at its own VGS, VDS and VSB with the body on the rail (or on tail for the pair). The stack's gm and output conductance come from KCL over the units' small-signal figures. A unit's isub slope is taken from its drain to the body.

The figures are those of the plan. A0 is gm2 times the NMOS cascode (M6 over M2 and the M4 stack) in parallel with the PMOS cascode (M8 over M10), the devices on out's side. Each cascode's own substrate current (its isub slope) flows from drain to body and is not multiplied by the cascode, so it is added to the cascode's output conductance as it stands. fu is gm2 over Cout with the drains on out and the follower's input. The margin is taken where the loop crosses 0 dB, with the output pole, the follower's pole and the two paths of the signal. Half reaches out through f2 and M6, and half through f1, M5, d1, M10, p2 and M8.

### What the relations had to add

These steps were made against the starting design, and the figures in this subsection are its own. The present relations still give it 101.67 dB, 683.1 kHz, 74.69 degrees and 2.9931 uA at tt and 3.3 V (folded_cascode.relations on tests/cases/folded_cascode_start.toml, run on 2026-12-25), the figures of its comparison with ngspice.

The first relations read the node capacitances from the tables' cgs and cdb and had no zeros. At tt they gave 76.2 degrees against 74.2 in the loop bench, folding poles at 20 MHz against 39 MHz in ngspice, and the mirror's pole at 3.8 against 5.1 MHz. The gain was 0.9 dB low at the cold corners. The runs of ngspice 45 behind the following were made on 2026-12-25 and are not kept:

- **Units below the first VDS step.** The tables hold id = 0 at VDS = 0 and interpolate its logarithm, so below 0.1 V they give nothing (2.7e-17 A for M3's lower unit, against 4.98e-7 A in ngspice). There gds is taken as exponential between its two grid values and integrated, scaled to the current at 0.1 V. This agrees with ngspice within 0.5% for the lower units of M3 and Mcp, at 55 to 90 mV.
- **The drain's and source's own capacitances.** The tables hold the gate's row of BSIM4's charge matrix and cdb, which is dQd/dVb and not a node capacitance. A saturated drain has almost none of its own (cdd equals the overlap cgd). The kit's subcircuits draw no source or drain area (ad = as = 0), yet BSIM4 keeps the junction along the gate edge, 0.46 fF at each PMOS finger's drain of the pair. That junction is read from the kit's model cards (cjswgs, pbswgs and mjswgs, the same in every bin, scaled by the process corner's switch). It matches ngspice's capbd and capbs to 0.1%. A cascode's source takes 0.6 (1 + gmb/gm) Cgs, the source's share of the channel charge under the kit's 40/60 partition (xpart = 0). ngspice's css follows that within 8% for every device on the signal's path.
- **Right-half-plane zeros.** The drain's share of the channel charge gives dQd/dVg = 0.4 Cgs, so every device that carries the signal's current has a zero at gm / (2 pi Cdg). The pair's is at 29 MHz and M10's at 25 MHz, and all of them together take 3.0 degrees at tt.
- **d1.** M9's own drain charge returns to d1 through M7, so it takes Cdg9 (17 fF) off the 105 fF of the mirror's gates. Without that the mirror's pole read 21% low.
- **p2,** the source of M8, a pole near 45 MHz on the mirrored path, 0.4 degrees at tt.
- **gds at the edge of saturation.** M9 and M10 keep 0.28 to 0.35 V, where gds falls by a decade in 0.1 V onto its floor. The tables' log-linear interpolation of that sum read M10's gds 15% high at ss -40 C. Between grid points gds is now taken as an exponential over a floor through the three grid values around it. This brought the cold corners' gain from 0.9 dB to 0.2 dB below ngspice.

At tt the mirror's pole and its zero at twice that take 3.9 degrees, the zeros 3.0, the folding poles 0.95 and p2 0.4. Dropping a folding pole therefore moves the margin by less than the 5 degree tolerance, and only the pole comparison below catches it (review row R13).

### Hand calculation at tt

From the terms that `aresize relations folded_cascode --corner tt` prints for the sized design at 3.3 V:

- Rf2 = 1 / (gout2 + gout4) = 1 / (31.053 + 2.096 nS) = 30.17 MOhm. The pair at 4/2 um has about three times the output conductance of the starting design's 4/4 um (9.59 nS), which takes Rf2 down from 85.56 MOhm.
- Rn = 1 / (gds6 / (1 + (gm6 + gmb6 + gds6) Rf2) + isub6) = 1 / (4.637 nS / (1 + 5.775 uS x 30.17 MOhm)) = 37.79 GOhm, with isub6 (3e-19 S) negligible.
- Rp2 = 1 / gout10 = 1 / 16.045 nS = 62.33 MOhm, so Rp = 1 / (gds8 / (1 + (gm8 + gmb8 + gds8) Rp2) + isub8) = 1 / (7.426 nS / (1 + 4.474 uS x 62.33 MOhm)) = 37.69 GOhm, with isub8 negligible as well.
- A0 = gm2 (Rn || Rp) = 4.939 uS x 18.87 GOhm = 93,190, or 99.39 dB. With the follower's 0.99671 the loop gain is 99.36 dB, against 99.25 dB in the loop bench.
- fu = gm2 / (2 pi (Cout + drains + follower)) = 4.939 uS / (2 pi x (812.05 + 0.54 + 0.09) fF) = 967.3 kHz, and the output pole 1 / (2 pi (Rn || Rp) Cout) = 10.38 Hz.
- f1 and f2: 5.808 uS on 24.26 fF, 38.1 MHz. d1: gm9 = 2.645 uS on 88.22 fF, 4.77 MHz. p2: 4.490 uS on 16.07 fF, 44.5 MHz. Zeros: 49.7 MHz (M2), 67.8 MHz (M5, M6), 24.5 MHz (M10), 74.5 MHz (M8). Follower's pole 5.65 MHz.
- The loop crosses 0 dB at 934.3 kHz. There the output pole lags 90.00 degrees, the follower 9.40 and the two paths 10.79 (the pair's zero 1.08, and of the mirrored path's 17.38 the mirror's pole takes 11.08), so PM = 180 - 110.19 = 69.81 degrees, against 68.85 in the loop bench.
- Idd = 1000.0 + 499.3 + 497.9 + 499.1 + 248.4 + 248.4 nA (Mref, M0, Mfeed, Mcp, M9, M10) = 2.9931 uA, against 2.9933 uA.

Against the starting design, the smaller Cout and the wider pair's higher gm (4.94 against 4.38 uS) raise the crossing from 683 to 934 kHz. The follower's pole and the mirror's pole then cost more, and the margin falls from 74.69 to 69.81 degrees.

### Against ngspice

The loop bench ran on the sized design's schematic netlist with the follower's schematic, each corner at its supply, with `signoff sim signoff/folded_cascode.toml loop --schematic --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2` on 2026-12-25. The relations were printed with `aresize relations folded_cascode --corner C` at the same corners. Each cell gives the relation, then ngspice.

| corner | supply | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) |
| --- | --- | --- | --- | --- | --- |
| tt | 3.3 V | 99.36 / 99.25 | 934.3 / 925.0 | 69.81 / 68.85 | 2.9931 / 2.9933 |
| ss_cold | 3.0 V | 98.26 / 98.39 | 1070.1 / 1058.4 | 70.72 / 69.90 | 2.9598 / 2.9604 |
| ff_hot | 3.0 V | 97.64 / 97.57 | 823.4 / 812.9 | 69.74 / 68.64 | 2.9932 / 2.9934 |
| sf_cold | 3.0 V | 99.04 / 99.16 | 1066.4 / 1055.4 | 70.78 / 69.98 | 2.9665 / 2.9669 |
| fs_hot | 3.0 V | 97.47 / 97.39 | 824.4 / 814.4 | 69.60 / 68.58 | 2.9882 / 2.9884 |
| tolerance | | 1.5 dB | 10% | 5 deg | 3% |

Every figure lies inside its tolerance. The gain is within 0.13 dB and the supply current within 0.02%. The unity-gain frequency is 1.0 to 1.3% high, and the margin 0.79 to 1.10 degrees optimistic, where it was 0.35 to 0.52 degrees on the starting design.

Each pole is compared on its own in the pole deck that `aresize predict folded_cascode` and the relations' tests share (folded_cascode.pole_deck), built from the offset bench's closed loop with an AC source on inp. vcn, bn, vcp and bp are held by 1 F each, as the relations take them. A 0 V source at each node's driver (M1, M2, M5 and M10) gives the current into the node, and the pole is where the node's admittance turns from conductive to capacitive. The deck and its reader were run once at the five corners from a script of ours that imports them, on 2026-12-25. On the starting design a fit of one pole and one zero to the raw transfer from inp put the folding pole at 32 MHz, where the node itself sat at 39 MHz, and with the bias nodes free vcn moved by 7% of inp above 40 MHz and vcp by 8% near 2.5 MHz. The loop bench keeps them free, so their cost is inside the margin above.

| corner | f1 (MHz) | f2 (MHz) | d1 (MHz) | p2 (MHz) |
| --- | --- | --- | --- | --- |
| tt | 38.10 / 38.71 | 38.10 / 38.70 | 4.77 / 5.05 | 44.5 / 46.9 |
| ss_cold | 46.07 / 47.74 | 46.19 / 47.74 | 5.25 / 5.58 | 48.9 / 53.2 |
| ff_hot | 33.19 / 33.27 | 33.18 / 33.27 | 4.43 / 4.67 | 39.7 / 42.3 |
| sf_cold | 46.41 / 48.00 | 46.49 / 48.00 | 5.28 / 5.61 | 49.2 / 53.3 |
| fs_hot | 32.98 / 33.12 | 32.97 / 33.11 | 4.40 / 4.65 | 39.6 / 42.2 |

Every pole is within the 20% of R13, and every one is now low. The folding poles lie 0.3 to 3.5% low, where they lay 4 to 8% high on the starting design. The relation's capacitance at f1 has grown from 22.37 to 24.26 fF at tt, almost all of it in the drain junctions of the pair, 3.71 fF on eight fingers against 1.82 fF on four, while ngspice's folding pole at tt moved only from 38.8 to 38.7 MHz. d1 lies 5.1 to 5.9% low and p2 5.2 to 7.9% low.

Signoff's offset row over 40 mismatch samples at tt gives a sigma of 3.420 mV on the sized design. The Pelgrom sum gives 2.950 mV, 13.7% low against the 25% allowed (3.140 against 3.589 mV, 12.5% low, on the starting design). It is made of the pair's 1.500 mV, the sinks' 1.025 mV (64 um^2, referred by gm3/gm1 = 0.879) and the mirror sources' 2.121 mV (32 um^2, by gm9/gm1 = 0.536). The pair's higher gm refers the sinks and mirror sources with less weight than in the starting design (0.991 and 0.605).

The output's upper limit is the lower of vdd - Vsd10 - Vsd8,sat (out's side of the mirror) and the follower's gate at the common-mode ceiling vdd - Vsd0,sat - Vsg1. At 3.0 V the relations put it at 2.467 V at sf -40 C, where the input's limit binds, and at 2.621 V at ss -40 C and 2.512 V at ff 85 C, where the output stage's binds. At ss -40 C the input's limit (2.622 V) lies only 1 mV higher, and the input sweep above shows M8 running out first there. The range bench of the study follows within 10 mV up to out = 2.728, 2.806 and 2.801 V at those corners, 0.19 to 0.29 V past the relation's limit, because its error stays small until the loop gain has fallen to some 10 to 20 dB. On the starting design each limit was also set against the out at which M0 or M8 reaches its vdsat in the range bench's circuit, within 7 mV at sf and ss -40 C, tt and ff 85 C. That check was not repeated on the sized design.

The units in series were checked on the starting design against a run of the stack alone in ngspice at the same bias, and the sized design keeps those stacks. The M3 stack's current was within 1.1%, its gm within 0.4% and its output conductance within 0.2%, and Mcp's four units gave VSG within 1.1 mV.

### The review's hand sizing

tests/cases/folded_cascode_review.toml holds the review's hand sizing: pair 4 x 4/4 a side, sinks and mirror sources 4/8 as single units, cascodes 4/4 and Cout 22.2 x 22.2 um. At tt and 3.3 V the relation gives 101.41 dB, 683.0 kHz, 74.70 degrees and 2.9996 uA, and the loop bench 101.32 dB, 682.1 kHz, 74.28 degrees and 2.9998 uA. The unity-gain frequency, margin and current lie inside the ranges that the architecture quotes for it. Its 84.8 to 88.8 dB of gain disagrees with both by some 13 dB, so that case stays in the tests as a listed miss.

### Speed

These times were measured on the starting design. A figures() call on a cached operating point takes 0.13 ms. A new set of sizes takes about 30 ms when the bias stacks and the follower are already solved, and 0.10 to 0.21 s from nothing (each measured once with time.perf_counter). The operating point is kept per supply, bench condition and device sizes, the bias per the bias devices' sizes, and the follower per supply and output level.

## Predictions

`aresize predict folded_cascode` holds the relations to ngspice corner by corner and writes each figure with its tolerance and verdict to doc/predictions_folded_cascode.md. The comparison under Relations was run once for this note, and that file is the standing record. The same command now also runs on the rc extraction of the drawn cell, with the wiring capacitance that the extraction puts on out, f1, f2 and d1 added to the relations (52 fF on out and 27 to 28 fF on each of the others). In its run of 2026-12-25 all 70 comparisons were met. The worst errors were -0.13 dB of gain, +1.3% of unity-gain frequency and +1.10 degrees of margin on the schematic, and -0.14 dB, +2.0% and +1.99 degrees on the extraction. The poles were within 5.9% on the schematic (d1 at ss_cold) and 6.5% on the extraction (f1 at fs_hot). The wiring roughly halves the folding poles, from 38.1 MHz to 17.4 MHz at f1 at tt.

## Not run

- The offset at any crossing, and the offset over more than 40 samples.
- Start-up at 3.6 V, hot, or with the references ideal.
- The input sweep at any corner other than sf and ss -40 C, and the range bench's low end at fs, ff and ss 85 C.
- The first sizing's range, sweep and start-up, because its study stopped after the loop bench missed the gain rows.
- On the sized design, the output limit against each device's vdsat, the series units against a lone stack, and the offset bench of tests/test_folded_cascode_relations.py apart from signoff's.
