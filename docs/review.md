# Design review findings and their tests

## 1. Status

The design review of the sampler plan lists eleven findings, R1 to R11. The table below names, for each finding, the test or run that shows its fix and the state of that test. A finding stays open until its test exists in this repository and passes in CI.

| Finding | Subject | Shown by | Status |
|---|---|---|---|
| R1 | noise bench measured the wrong quantity | cross-check of `vn_diff` against sqrt(2kT/(C + Cbottom)) times the hold gain at ss_125 within 10 %, and a test in which a deck left in hold fails | open, the noise bench is not written yet |
| R2 | hold capacitor undersized at the cap-low corner | hand analysis table sized from the cap-low MiM values, and the noise row met at ss_125 | hand part in `docs/hand-analysis.md` from `make hand` (8 units of 8.35 um a side, 109.9 uV input-referred at ss_125 cap low), with the cap-low values read from the kit tested by `hand_kit_values`; the noise row stays open until the sampler exists |
| R3 | trim fault could never fail | `trim_lsb_double` caught by `spec:residue_span` in CI, and the trim unit printed per corner | hand part in `docs/hand-analysis.md` (trim unit 0.628 to 0.798 mV over the 17 corners, 0.690 mV at tt_27, overlap term included), with the procedures tested by `hand_pedestal_terms`, `hand_trim_orders` and `hand_trim_outside`; the fault stays open until the trim is built |
| R4 | simulator tolerance larger than the pedestal row | one pedestal run with tolerances ten times tighter moving `trimmed` by less than 0.05 mV, recorded | open, the pedestal bench is not written yet |
| R5 | array placement check too loose to catch a swap | centroid check tests with an adjacent swap, a far swap, and a missing, truncated and empty map, each failing, and the clean array passing | shown by the centroid suite (`centroid_adjacent_swap`, `centroid_far_swap`, `centroid_missing_dummy`, `centroid_map_missing`, `centroid_map_truncated`, `centroid_map_empty`, `centroid_clean`) and by the `centroid_swap` fault caught in `signoff run signoff/primitives.toml`; the sampler's own fault entry is still pending as `sampler:faults:centroid_swap` |
| R6 | device stress in transitions and in wells | stress bench on the extracted bootstrapped switch, with its five failing test netlists | open, the bootstrapped switch is not built yet |
| R7 | stress bench read extraction capacitors and passed on nothing | the tests of R6 | open, the stress bench is not written yet |
| R8 | Ron probe unreachable under a layout fault, and sizing made for the fault | Ron bench run once under `bootcap_tenth`, recorded, and the hand figure of the fault's VGS | hand part in `docs/hand-analysis.md` (one tenth of the 0.30 pF bootstrap capacitor gives VGS 0.767 V at Vin = 1.15 V, Cfix included), with the relation tested by `hand_bootstrap_relation`; the bench run stays open until the bootstrapped switch exists |
| R9 | hand analysis failed its own worked example at 300 K | hand analysis tests of the worked examples at 290 K | shown by `hand_examples_all`, the per-example cases and `hand_examples_300k` in the hand suite |
| R10 | CI time dominated by the calibration walk | CI time of each landing in the closing note, and the run-count table in `docs/budget.md` | open, `docs/budget.md` needs the first extracted sampler |
| R11 | pending list and bootswitch rows were not locked | `signoff lock` passing in CI, and the pending list printed by CI | shown by `.ci/run`, which runs `signoff lock` and prints `signoff/pending` |

## 2. Own layout checks

The project's two layout checks cover faults that extraction and LVS cannot see. Each runs on the clean cell in `make test` and under its planted fault in `signoff run signoff/primitives.toml`.

| Check | Command | Planted fault | Finding |
|---|---|---|---|
| ring closure | `make check-ring` | `ring_gap` (gap in the p-tap ring of `ring_test`) | none, the fault of the plan's fault table |
| array placement | `make check-centroid` | `centroid_swap` (one P unit traded with its N neighbour in `mim_test`) | R5 |
