# Follower corner crossings

The specification's corners cover every process at -40 and 85 C with a 3.0 V supply, and its supply rows add 3.6 V. We ran the shortest bench (op, the supply current) once outside CI at the crossings that these ranges allow, and the ac bench beside it, on the extracted netlist of the follower. The run below was `make crossings` on 2026-12-25, after the follower was redrawn on the shared layout parts (its mirror row as [array.mirror], B R B B R B between two dummies, and every wire by the channel router). It calls `signoff sim benches/crossings/follower.toml op` and `... ac` with the configuration in benches/crossings/.

| crossing | process, temperature | supply | res, cap | supply current (uA) | Rout (kOhm) | bandwidth (MHz) |
| --- | --- | --- | --- | ---: | ---: | ---: |
| typical | tt, 27 C | 3.3 V | nominal | 3.0202 | 26.97 | 5.421 |
| slow and cold, passives high | ss, -40 C | 3.0 V | high | 3.0090 | 21.18 | 6.895 |
| slow and cold, passives low | ss, -40 C | 3.0 V | low | 3.0090 | 21.18 | 6.895 |
| slow and cold at high supply | ss, -40 C | 3.6 V | nominal | 3.0090 | 21.25 | 6.873 |
| fast and hot at low supply | ff, 85 C | 3.0 V | nominal | 3.0297 | 31.86 | 4.592 |
| fast and hot, passives low | ff, 85 C | 3.0 V | low | 3.0297 | 31.86 | 4.592 |
| fast and hot, passives high | ff, 85 C | 3.0 V | high | 3.0297 | 31.86 | 4.592 |

Every crossing meets the supply-current, Rout and bandwidth rows. The passive corners change nothing to the printed digit, because the follower holds no resistor or capacitor of the kit, and the wiring resistance and capacitance of the extracted netlist are fixed values that the kit's res and cap corners do not scale. A block with kit passives, such as the Miller op-amp's compensation capacitor and nulling resistor, must repeat this run with its own crossings.
