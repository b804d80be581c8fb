# Design review findings and their tests

## 1. Status

The design review of the sampler plan lists eleven findings, R1 to R11. The table below names, for each finding, the test or run that shows its fix and the state of that test. A finding stays open until its test exists in this repository and passes in CI.

| Finding | Subject | Shown by | Status |
|---|---|---|---|
| R1 | noise bench measured the wrong quantity | cross-check of `vn_diff` against sqrt(2kT/(C + Cbottom)) times the hold gain at ss_125 within 10 %, and a test in which a deck left in hold fails | open, the noise bench is not written yet |
| R2 | hold capacitor undersized at the cap-low corner | hand analysis table sized from the cap-low MiM values, and the noise row met at ss_125 | open, the hand analysis is not written yet |
| R3 | trim fault could never fail | `trim_lsb_double` caught by `spec:residue_span` in CI, and the trim unit printed per corner | open, the trim and the pedestal bench are not built yet |
| R4 | simulator tolerance larger than the pedestal row | one pedestal run with tolerances ten times tighter moving `trimmed` by less than 0.05 mV, recorded | open, the pedestal bench is not written yet |
| R5 | array placement check too loose to catch a swap | centroid check tests with an adjacent swap, a far swap, and a missing, truncated and empty map, each failing, and the clean array passing | open, the array and its check are not built yet |
| R6 | device stress in transitions and in wells | stress bench on the extracted bootstrapped switch, with its five failing test netlists | open, the bootstrapped switch is not built yet |
| R7 | stress bench read extraction capacitors and passed on nothing | the tests of R6 | open, the stress bench is not written yet |
| R8 | Ron probe unreachable under a layout fault, and sizing made for the fault | Ron bench run once under `bootcap_tenth`, recorded, and the hand figure of the fault's VGS | open, the bootstrapped switch is not built yet |
| R9 | hand analysis failed its own worked example at 300 K | hand analysis tests of the worked examples at 290 K | open, the hand analysis is not written yet |
| R10 | CI time dominated by the calibration walk | CI time of each landing in the closing note, and the run-count table in `docs/budget.md` | open, `docs/budget.md` needs the first extracted sampler |
| R11 | pending list and bootswitch rows were not locked | `signoff lock` passing in CI, and the pending list printed by CI | shown by `.ci/run`, which runs `signoff lock` and prints `signoff/pending` |
