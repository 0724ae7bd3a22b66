# aresize

aresize sizes low-current buffers and amplifiers on the SKY130 5 V devices (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5) at 3.0 to 3.6 V, and builds the blocks that we ship: netlist, layout drawn in klayout.db by our own primitives, and sign-off. The first block is an NMOS source follower (`follower`) with its isolated p-well tied to the output, and its grounded-bulk variant (`follower_gb`).

## Set-up

On a fresh machine, from the project's root, build both cells and sign them off:

```
python3 -m pip install -e ".[test]" && make signoff
```

Run the tests:

```
python3 -m pip install -e ".[test]" && make test
```

`make test` is the test command that CI runs. It builds the device tables first where they are missing or older than their code (about a minute on 8 cores), because several tests read them. `.ci/run` does both in a virtual environment under build/.

## Tools

| tool | used for |
| --- | --- |
| signoff | DRC, LVS, extraction, the benches over corners and mismatch, the faults |
| ngspice 45 | every simulation |
| Magic, Netgen, KLayout | extraction, LVS and DRC, run by signoff |
| Python 3.11 with numpy, scipy, spicelib, klayout and pytest | the package and its tests |

The sky130A PDK must lie in `$PDK_ROOT`. The project needs the machine's `signoff` command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which is a list of open work, not a pass.

## Flow

| step | command | writes |
| --- | --- | --- |
| device tables | `make tables` | build/tables/DEVICE_CORNER.npz, one ngspice process a corner (never committed) |
| body-effect fit | `make fit` | doc/device_fit.md (committed, generated) |
| plots | `make plots` | build/plots/DEVICE_tt.png |
| sizing | `make size` | designs/follower.toml, designs/follower_gb.toml, designs/miller.toml, designs/folded_cascode.toml (committed, generated) |
| bench decks | `make benches` | benches/*.sp, benches/junction/follower.sp, benches/miller/*.sp, benches/folded_cascode/*.sp (committed, generated from benches/templates/ and the design files' [bench] tables) |
| netlist | `make netlist` | cells/NAME.spice of every design file (committed, generated) |
| layout | `make layout` | build/gds/follower.gds, build/gds/follower_gb.gds, build/gds/folded_cascode.gds (never committed) |
| extraction | `make extract` | build/extracted/follower.spice, build/extracted/follower_gb.spice |
| predictions | `make predict` | doc/predictions.md (committed, generated) |
| views | `make views` | cells/follower.va, cells/NAME.sym, lef/NAME.lef (committed, generated) |
| sign-off | `make signoff` | build/signoff/follower/report.json |
| Miller sign-off | `make signoff-miller` | build/signoff/miller/report.json, at schematic level |
| folded-cascode sign-off | `make signoff-folded-cascode` | build/signoff/folded_cascode/report.json, on the rc extraction of its layout |
| datasheet | `make datasheet` | doc/datasheet_follower.md, doc/datasheet_miller.md, doc/datasheet_folded_cascode.md (committed, generated from the last sign-off runs), and each op-amp's loop plot doc/datasheet_NAME_loop.png from its loop bench at tt and at its corner of least margin |
| Miller study, outside CI | `make miller-study` | the loop, step and input-sweep benches at the op-amp's crossings (doc/miller.md) |
| folded-cascode study, outside CI | `make folded-cascode-study` | the loop, input-sweep and start-up benches at the op-amp's crossings (doc/folded_cascode.md) |
| folded-cascode crossings, outside CI | `make folded-cascode-crossings` | the loop bench at the op-amp's crossings and the start-up at sf -40 C on the rc extraction of its layout (doc/folded_cascode.md) |
| junction, outside CI | `make junction` | doc/junction.md (committed, generated): the p-well to deep n-well junction from the kit's diode model and the bandwidth with it |

The tables cover both 5 V devices at the fifteen corners (tt, ss, ff, sf and fs at 27, -40 and 85 C, named as in the specification, with `_cold` and `_hot`). Each corner's deck loads the combined sky130 library once and holds every L (0.5, 1, 2, 4 and 8 um at W = 4 um, the width of every finger and unit, because the models are binned in W) and VSB (0 to 1.8 V in 0.15 V steps) as its own instance under nested DC sweeps of VGS and VDS. Lookups interpolate linearly in log L and in each voltage, and a request outside the table is an error. `make bench-tables` times one corner's deck against one ngspice process for each of 20 bias points. It writes into build/bench_tables (or `--out DIR`), clears only the files that an earlier run of its own left there, and refuses a folder that holds anything else. `aresize tables` and `aresize predict` take `--jobs N`, the number of ngspice processes at once, by default one a core and one a corner; the folded cascode's predictions run two corners at once by default, each with its loop and pole decks in turn.

The same deck measures the kit's xhigh_po resistors (all five widths at 1, 10 and 100 um, 0.1 V across) and the MIM capacitor (three sizes) at the corner's temperature, and `tables.passives` gives R(model, l) and C(w, l) from them. The tables also hold BSIM's impact-ionisation current isub, because its slope against VDS loads a drain as gds does and the model reports it apart. Note that ngspice 45 applies no temperature coefficient to the kit's xhigh_po body, so its R barely moves with temperature.

### ngspice mode

Every deck that aresize runs (tables, predictions, the Verilog-A comparison and the bin test) is run with `-D ngbehavior=hsa`, the compatibility mode that the kit's own spinit sets and that signoff uses. The mode decides which model bin a device on a bin edge gets. M1 at L = 1 um and the mirror at L = 2 um sit on such edges, and the plain mode puts them into the bin below, which moved PSRR at ff_hot 3.0 V from 51.29 to 51.03 dB and gds of M1 at ss_cold by 2.4%. tests/test_spice.py runs one device at L = 1 um through aresize and through `signoff sim` and requires the same bin (lmin = 1 um) and the same gds.

## Blocks

Each block is one module in aresize/blocks/ (follower.py, miller.py, folded_cascode.py) that holds its candidates, its relations, its predict stimulus and, where it is drawn, its floorplan and views. Sizing, prediction, views, bench decks and the command line take the block by name and hold no block of their own. The bench conditions of a block (the follower's Vin = 2.0 V, 1 uA reference and 1 pF, the op-amp's inp = 1.2 V, its 1 uA reference and the follower as its load into 1 pF) stand in the [bench] table of its design file. The relations and the predict decks read them there, and `aresize benches BLOCK` writes every bench deck that holds a condition from its template in benches/templates/, so that [[rebuilt]] compares the committed decks with the generated ones.

## Sizing

`aresize size follower` reads the binding rows of the locked table and predicts each of them at every corner and supply that the row names, from the tables and the body-effect fit. It walks the candidates in order of gate area (M1 with L of 0.5, 1 or 2 um and 2 to 10 fingers, mirror units with L of 2, 4 or 8 um, one or two reference units and one to three sink units for each, wherever the units can be placed in a mirror-symmetric row) and keeps the smallest that meets every row with its margin. Every finger and unit is drawn at the tables' 4 um width, and every L is one of the tables' lengths, because the kit's models are binned in both.

| row | margin aimed at | why |
| --- | --- | --- |
| supply_current | 5% | leakage, which the relation leaves out |
| gain, incremental_gain | 15% of the allowed loss | predict's 10% on the gain loss, plus 5% for parasitics |
| rout | 15% | predict's 10%, plus 5% for parasitics |
| bandwidth | 25% | predict's 20%, plus 5% for parasitics |
| shift_sigma | 25% | a first-order Pelgrom estimate from the kit's threshold mismatch alone, whose 40-sample measure scatters by about 11% |

The gain is held on its loss 1 - Av, because Av lies within 0.3% of one. The shift sigma is predicted as the hypotenuse of M1's own threshold spread and the mirror's current error referred to the input through (gm/ID)b / (gm/ID)1, with the threshold coefficient of 8.2 mV um that the kit's mismatch parameter gives. The design file records the margins, and the predicted figures at every point.

The mirror row has a dummy at each end. Among the mirror-symmetric orders of the reference (R) and sink (B) units, the sizer takes the one whose mean second moments about the row's centre differ least, so that a quadratic gradient moves the two as little apart as the counts allow. A linear gradient cancels in every symmetric order. For two and four units that is B R B B R B between the dummies (3.25 and 2.25 unit pitches squared for B and R), where B B R R B B gives 4.25 and 0.25. The design file holds the row as the table [array.mirror], and the follower's floorplan and datasheet refuse a sink count that is not a whole multiple of the reference count, a second row, and a row that is not mirror-symmetric, whose centroids would leave the row's centre. The sizer orders the candidates by gate area with the two dummies, which stand at the sink's size.

`aresize size miller` sizes the op-amp the same way, on the least area of gates, MIM and resistor. Its candidates are the pair's fingers and length, the mirror's fingers and length, the second stage's fingers and length, the units of the bias diode, tail and load (the branch currents as ratios of the reference), Cc as a square MIM and Rz as a length of xhigh_po, 142,560 in all. The locked table has stretch rows only, so it aims at them and at our own rows of signoff/miller.toml, at every corner of it, the kit's resistor and capacitor crossings among them. Its margins are the tolerances of the Miller predictions: 1.5 dB, 10% of unity-gain frequency, 5 degrees and 3% of supply current, and 25% on the offset sigma, a Pelgrom sum of the pair's and the mirror's threshold mismatch referred to the input. The phase margin is held twice, with Rz flat in temperature as ngspice 45 simulates it and with Rz's body at the kit's tc1 and tc2 (`tables.PassiveCorner(..., warm=True)`). `aresize size` spreads the candidates over processes (`--jobs N`, one a core by default), each process taking every candidate of one set of transistors, and chooses the same design for any N (doc/miller.md gives the time).

## Predictions

`aresize predict follower` runs ngspice .op and .ac at tt, ss_cold, ff_hot, sf_cold and fs_hot, one process a corner, on the schematic and the extracted netlist of both cells. It compares them with the relations below, each evaluated at the bias point that the tables give, and exits non-zero on any miss, or when an extracted netlist is missing, garbled or older than its layout.

| figure | relation | tolerance |
| --- | --- | --- |
| gain loss | 1 - gm1 / (gm1 + k gmb1 + 1/ro1 + 1/rob) | 10% |
| shift | Vin - Vout = VTH(VSB) + Vov, with VTH from the fit and Vov = VGS - VTH signed | 10 mV |
| Rout | 1 / (gm1 + k gmb1 + 1/ro1 + 1/rob) | 10% |
| bandwidth | 1 / (2 pi (Cgs Rgs + Cgd Rgd + CL RCL)) | 20% |
| VTH of M1 (follower_gb only) | the fit at the bias point's VSB | 5 mV |

The factor k is 0 where M1's body net is one of its channel nets in the netlist and 1 otherwise. It is never inferred from VSB. The resistances are those of the open-circuit time-constant method for a source follower (lecture notes 'Source Followers (Common Drain)', frequency response), with the bench's source resistance of zero. For the extracted netlists the wiring capacitance on out is added to CL, and that between in and out to Cgs.

## Guard-ring check

Extraction cannot show a missing guard ring, so `aresize check-ring follower follower_gb` reads each GDS with klayout.db and traces its nets from the metal labels. M1 is every gate on the `in` net, and the mirror is every other gate. The check passes only where a closed loop of p+ tap (tap under psdm) holds every mirror gate inside its hole, carries licon on each of its four sides, reaches li, mcon and met1, and lies on the net labelled vss. A loop that also holds an M1 gate is M1's own ring and does not count. A miss names what is missing and where, in um. A missing, garbled or truncated GDS, a missing cell or a cell without mirror gates cannot be judged, and fails.

## Hand-over views

| view | file | judged by |
| --- | --- | --- |
| xschem symbol | cells/NAME.sym | a testbench schematic netlisted by xschem in batch mode, whose instance must list the pins in the order of the .subckt |
| LEF abstract | lef/NAME.lef | signoff's lef check, and [[rebuilt]] against the one drawn from the current layout |
| Verilog-A model | cells/follower.va | OpenVAF compiles it, and ngspice runs it through OSDI beside the transistor-level follower at tt and 3.0 V |
| datasheet | doc/datasheet_follower.md | generated from signoff's spec/table.md and spec/values.csv, which it cross-checks |

The symbols are primitives that netlist as `x1 in out bn vdd vss follower`, so a testbench includes cells/NAME.spice for the subcircuit. The Verilog-A model holds the level shift, gain, Rout, one pole (set by an output capacitance that places it with the 1 pF load) and the supply current, taken from the sizer's predictions at tt and 3.0 V. Its bias follows the voltage on bn, so the sink scales with the reference. It must agree with the transistors within 5 mV of shift, 0.5% of gain, 10% of bandwidth and 2% of supply current.

Each LEF pin that reaches a gate carries ANTENNAGATEAREA, and each that reaches source or drain diffusion carries ANTENNADIFFAREA, both traced from the pin's metal label down to poly and diffusion in the drawn GDS. Tap diffusion is left out, which can only make a router's antenna check stricter. signoff's lef check does not judge these figures, so tests/test_lef_antenna.py compares them with hand sums from the design files (20 um^2 of gate on in and 48 um^2 on bn).

`aresize views` builds every view before it writes any, so a failure leaves the committed views as they were.

## Miller op-amp

The second block is a two-stage Miller op-amp (`miller`) that drives the follower as a unity-gain buffer, held at schematic level. designs/miller.toml is written by `aresize size miller` and replaced the hand-written starting design, which tests/cases/miller_start.toml keeps. cells/miller.spice is generated from it. benches/miller/loop.sp measures the loop gain by double injection at inn (a series voltage and a shunt current, two AC runs), so that neither the follower's output impedance nor M1's gate loads the break, and prints loop.gain_db, loop.ugb_khz, loop.pm_deg and loop.idd_ua. The predictions and the study run the same deck. tests/test_miller_loop_break.py finds the same figures with the injection moved to the op-amp's out, and 0.67 degrees more margin through the inductor and capacitor break used before, at tt. Its post, `python3 -m aresize.rails && python3 -m aresize.loop check`, voids a run whose operating point puts any node more than 0.1 V above vdd or below ground, or whose loop gain crosses 0 dB other than once. benches/miller/offset.sp closes the loop directly and prints the offset from inp to the follower's out. signoff/miller.toml holds the stretch rows of the locked table and our own rows (the supply current at 3.6 V, the offset sigma over 40 mismatch samples at tt, and phase_margin_warm, the loop bench run by `python3 -m aresize.resistor_temperature` as a command bench with Rz's drawn length scaled by the kit's tc1 and tc2 at each corner, because ngspice 45 applies neither to the xhigh_po body), at the table's corners and at four resistor and capacitor crossings of our own, each row with a [[goal]] on its worst schematic figure, so a miss fails CI. signoff's spec check errors on a table without a binding row, so the run ends SIGNOFF OPEN with only miller:spec:run pending. doc/miller.md gives the figures, the step comparison and the crossings. `aresize relations miller --corner C` prints the op-amp's operating point from the tables and each figure of its rows with its terms (aresize/blocks/miller.py). `aresize predict miller` compares loop gain, unity-gain frequency, phase margin and supply current with the loop bench at tt, ss_cold, ff_hot, sf_cold and fs_hot, within 1.5 dB, 10%, 5 degrees and 3%, writes doc/predictions_miller.md and exits 1 on any miss. The faults miller_fu_double_cc, miller_rz_dropped, miller_second_stage_dropped and miller_follower_pole_dropped plant a wrong relation each, and the prediction must name the miss. The hand-over views are cells/miller.sym and doc/datasheet_miller.md.

Each op-amp's loop bench also writes its sweep (frequency, loop gain in dB and phase) as loop_sweep.txt in its run folder. `python3 -m aresize.loop_plot CELL RUN_FOLDER...` draws the gain and phase of the runs given into doc/datasheet_CELL_loop.png with a record of each run and its margin, and `make datasheet` runs the loop bench at tt and at the corner of least margin of the sign-off run (the extracted netlist for the folded cascode, the schematic for the Miller op-amp) and draws the plot. CI does not draw it again, but `aresize datasheet` fails unless the committed plot's record names those two corners with the sign-off's margins.

## Folded-cascode op-amp

The third block, `folded_cascode`, takes the Miller op-amp's place in the buffer and is laid out whole, so the rows of its locked table are binding. designs/folded_cascode.toml is written by `aresize size folded_cascode`; the starting design written by hand from the plan, which the study ran on, is kept as tests/cases/folded_cascode_start.toml. The circuit has a PMOS pair (M1 on the mirror's diode side takes inp, M2 takes inn), NMOS sinks and cascodes, a wide-swing PMOS mirror, its bias stacks and Cout as the kit's MIM to vss. cells/folded_cascode.spice and cells/folded_cascode.sym are generated from it. benches/folded_cascode/loop.sp measures the loop gain by double injection at inn (a series voltage and a shunt current, two AC runs, T = (Tv Ti - 1) / (Tv + Ti + 2)), so neither side of the break loads the other, and prints loop.gain_db, loop.ugb_khz, loop.pm_deg, loop.idd_ua and the phase at DC. Its inp is a .param, which the row gain_high_output sets to 1.4 V. benches/folded_cascode/offset.sp closes the loop directly. range.sp sweeps inp, and startup.sp ramps the supply from 0 V and prints each bias node's final value against the operating point at full supply, both for the study (benches/folded_cascode/study.toml). The loop and offset benches keep the Miller's rail check and the loop its single-crossing check. signoff/folded_cascode.toml draws nothing itself: it judges build/gds/folded_cascode.gds in DRC (the kit's KLayout deck and Magic) and LVS, extracts it with wire resistance and runs both benches on the extracted netlist at the table's 15 corners and both supplies, and the run ends SIGNOFF PASS. The faults small_cout (Cout at a ninth of its area) and self_biased_mirror (M7 and M8's gates on d1), each drawn again, must fail phase_margin and dc_gain, and pair_not_centroid (the pair drawn AABB in both rows) must make `aresize check-centroid folded_cascode` fail. `aresize size folded_cascode` writes designs/folded_cascode.toml from candidates of the pair, the units in series of the sinks and the mirror sources, the cascodes' length, the reference's units and Cout, holding every binding row and our own gain rows at 3.6 V (which the study showed were needed) with the prediction tolerances as margins. `aresize relations folded_cascode --corner C` prints its operating point and terms. `aresize predict folded_cascode` compares loop gain, unity-gain frequency, phase margin and supply current with the loop bench at five corners within 1.5 dB, 10%, 5 degrees and 3%, and the poles at f1, f2 and d1, each from its node's own admittance, within 20%, on the schematic and on build/extracted/folded_cascode.spice (`make extract`), where the relations add the wiring capacitance that the extraction puts on out, f1, f2 and d1. It writes doc/predictions_folded_cascode.md and exits 1 on any miss, and 2 when the extraction is missing, older than the GDS or without the subcircuit. The faults dropped_cascode_gain and dropped_folding_pole must make it miss. doc/folded_cascode.md gives the circuit, its figures, the layout and the study. The hand-over views are cells/folded_cascode.sym, lef/folded_cascode.lef (its pins on met1 to met3, antenna areas traced from the drawn GDS, which tests/test_folded_cascode_lef.py compares with hand sums: 64 um^2 of gate on inp and on inn, 128 um^2 on bp) and doc/datasheet_folded_cascode.md.

### Layout parts

The layout is drawn from the design file by parts in aresize/layout that serve any block: one thick-oxide transistor for both kinds with its gates side by side and any number of them in series on shared diffusion (primitives.mos), p+ and n+ tap rings, an n-well island on a named net with its n+ ring, the kit's MIM with a via3 array to met4 and its bottom plate strapped to met2, pattern arrays with a dummy at each end of every row (arrays.py, from the design file's [array.NAME] tables, which the netlist writer reads too), and a channel router of our own (channel.py): each row brings its gates and its sources and drains to met1 stubs at the edges of the channels above and below it, the left-edge algorithm gives each net a met2 track in each channel, ordered where pins from both edges stand too close, and a net in several channels gets a met3 trunk. Each rule comes once from the kit's KLayout deck or Magic's tech file, with its name, in rules.py. The follower is drawn by the same parts: M1 on primitives.mos stands level with the mirror's row, which is the array [array.mirror] in a p+ guard ring on vss, and both share the row's two channels, whose met2 tracks cross the rings between them. Only M1's deep n-well island (primitives.island) is the follower's own, because no shared part draws an isolated p-well. The LEF abstracts carry met3 for the trunks.

`aresize check-centroid folded_cascode` reads build/gds/folded_cascode.gds, finds every gate on inp and on inn inside the n-well that holds both, and passes only with their area-weighted centroids within 5 nm of each other in x and in y. It exits 1 on a miss, and 2 on a missing, garbled or empty GDS, a missing cell, label or gate. The GDS reading and net tracing of the ring check, the LEF's antenna areas, the junction study and the centroid check stand once, in aresize/layout/nets.py.

Where sinks or bias diodes need more length than one device, a device in the design file takes `series = N`: each finger is then N units in series from drain to source, each a repeated instance on inner nets NAME_FINGER_LEVEL, and the area counts every unit.

## Design files

The design files in designs/ hold the sizes. A design file lists its ports and, under `nets`, its internal nets, and each device names its model and a net for every terminal: the 5 V NMOS and PMOS (drain, gate, source, body), the MIM capacitor sky130_fd_pr__cap_mim_m3_1 (c0, the top plate, then c1, with w and l) and the xhigh_po resistors sky130_fd_pr__res_xhigh_po_0p35 to _5p73 (r0, r1 and sub, with l). The loader refuses a net that is neither a port nor declared, an unknown model, a missing, zero or negative size or unit count (fingers, series), an NMOS body on vdd, a PMOS body on vss, an NMOS in the substrate whose body is not on vss, units in series whose drain and source share a net or that sit in an isolated well, a declared net named like a node between series units, any key that it does not know (m= among them, because parallel devices are repeated instances), a cell named like a kit device, and two devices or two arrays whose names differ only in case. A table [array.NAME] places transistors by a pattern of rows ("ABBA/BAAB", one letter a unit, each letter a key naming its device), and the loader refuses a letter that names no transistor, a device placed twice, a count that is neither the device's fingers nor its fingers times its units in series, and units of two kinds or two body nets in one array. The netlist writer adds a dummy at each end of every row, so the netlists and the layouts hold the same units. The netlists in cells/ are generated from the design files and committed beside their generator, aresize/netlist.py. The benches in benches/ are plain ngspice decks that signoff runs at every corner of the specification, on the extracted netlists of the follower and the folded cascode and on the Miller op-amp's schematic.

## Specification

The specification tables are locked copies in signoff/ (follower.limits.toml, miller.limits.toml, folded_cascode.limits.toml), taken from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .`. They are never edited here. signoff/pending lists every item that is not built or not met yet, each with its reason.

The stretch row gain_grounded_bulk is missed, as the plan expects of a follower with its bulk on ground: the sign-off run of 2026-12-25 gave 0.788 at fs_hot against 0.95. signoff prints the miss as a note on every run. It cannot stand in signoff/pending, because a stretch row gates nothing and signoff refuses a pending row under which nothing fails.

The folded cascode's stretch row area is missed: the sign-off run of 2026-12-25 measured 4167 um^2 against at most 2000 um^2, printed as a note on every run. Like gain_grounded_bulk, it cannot stand in signoff/pending, because a stretch row gates nothing and signoff refuses a pending row under which nothing fails.

## Listed misses

These test cases fail and stay in the suite as expected failures, so that CI runs them and prints them without failing.

| test | what was seen |
| --- | --- |
| tests/test_tables.py::test_fitted_eta_matches_gmbs_over_gm | In the tables that `make tables` built on 2026-12-25, the slope of the fitted threshold gives eta(0) of about 0.39 (L = 1 um) and 0.44 (L = 4 um), while the same tables give gmbs/gm of 0.34 and 0.38 at tt, VGS = 1.5 V, VDS = 1.8 V, about 17% apart. The case allows 15%. |
| tests/test_folded_cascode_relations.py::test_review_design_within_the_architecture_ranges[gain_db] | The plan's review gives 84.8 to 88.8 dB of loop gain for its hand-sized folded cascode (tests/cases/folded_cascode_review.toml). At tt and 3.3 V the relation gives 101.4 dB and the loop bench 101.3 dB on the same design (2026-12-25); its unity-gain frequency, margin and current fall inside the review's ranges. |
