| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output resistance at 1 kHz | at most 40 | 32.5 | kOhm | fs_hot vdd=3.6 | 21 | 32.5 | met |
| bandwidth into 1 pF | at least 2 | 4.5 | MHz | fs_hot vdd=3.6 | 4.5 | 7 | met |
