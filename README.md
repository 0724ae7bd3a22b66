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

`make test` is the test command that CI runs. `.ci/run` does both in a virtual environment under build/.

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
| netlist | `make netlist` | cells/follower.spice, cells/follower_gb.spice (committed, generated) |
| layout | `make layout` | build/gds/follower.gds, build/gds/follower_gb.gds (never committed) |
| sign-off | `make signoff` | build/signoff/follower/report.json |

The tables cover both 5 V devices at the fifteen corners (tt, ss, ff, sf and fs at 27, -40 and 85 C, named as in the specification, with `_cold` and `_hot`). Each corner's deck loads the combined sky130 library once and holds every L (0.5, 1, 2, 4 and 8 um at W = 5 um) and VSB (0 to 1.8 V in 0.15 V steps) as its own instance under nested DC sweeps of VGS and VDS. Lookups interpolate linearly in log L and in each voltage, and a request outside the table is an error. `make bench-tables` times one corner's deck against one ngspice process for each of 20 bias points.

The design files in designs/ hold the sizes. The netlists in cells/ are generated from them and committed beside their generator, aresize/netlist.py. The benches in benches/ are plain ngspice decks that signoff runs on the extracted netlists at every corner of the specification.

## Specification

The specification tables are locked copies in signoff/ (follower.limits.toml, miller.limits.toml), taken from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .`. They are never edited here. signoff/pending lists every item that is not built or not met yet, each with its reason.

## Listed misses

These test cases fail and stay in the suite as expected failures, so that CI runs them and prints them without failing.

| test | what was seen |
| --- | --- |
| tests/test_tables.py::test_fitted_eta_matches_gmbs_over_gm | The slope of the fitted threshold gives eta(0) of about 0.39 (L = 1 um) and 0.44 (L = 4 um), while the same table gives gmbs/gm of 0.33 and 0.38 at tt, VGS = 1.5 V, VDS = 1.8 V. The case allows 15%. |
