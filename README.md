# eupsamplecells

eupsamplecells is a library of SKY130 layout primitives, written as Magic Tcl generators, and of the sampling blocks built from them. It serves a converter group that needs a front-end sampler beside a 10-bit SAR or pipeline core at 50 MS/s. The central block is to be a differential bottom-plate track-and-hold with constant-VGS bootstrapped switches and a 4-bit dummy-switch pedestal trim. Every cell has a hand-written schematic, ngspice benches and a sign-off configuration.

## 1. Status

The primitives and their test cells are built and signed off. The primitives are the NMOS switch, the half-width dummy switch, the ABBA switch pair, the common-centroid MiM array, the guard ring and the current mirror, each with a test cell under `layout/cells/`. The static CMOS gates (inverter, NAND2 and NOR2) form the clock-phase chain of the bootstrapped switch, which `prim::phase_chain` draws for any block and `logic_test` holds alone. The single MiM capacitor has the test cell `mimcap_test`. The hand analysis in `doc/hand-analysis.md` sizes the sampler.

The bootstrapped switch (`bootswitch`) has a schematic, a layout in its own n-well guard ring (`layout/cells/bootswitch.tcl`), the Ron bench, the device stress bench and the planted fault `bootcap_tenth`. Its datasheet is `doc/bootswitch.md`. Its run `signoff run signoff/bootswitch.toml` ends `SIGNOFF OPEN`, because the device stress row is not met at start-up (see the datasheet). The track-and-hold (`sampler`) has a schematic (`cells/sampler.spice`) with its clock generator, two bootstrapped switches, the hold capacitors, the bottom-plate and reset switches with their two bootstrapped gate drives (`vcmboost`, schematic `cells/vcmboost.spice`, layout `layout/cells/vcmboost.tcl`) and the 4-bit trim, and a layout (`layout/cells/sampler.tcl`) that places the bootstrapped switch once a side, the N side mirrored, beside one common-centroid MiM array, with the gate drives under the gate row. Its Ron, pedestal, FFT and held-node benches run on the extracted layout, and its datasheet is `doc/sampler.md`. None of the sampler's views (symbol, LEF, behavioural model) exists. Every row, part and planted fault that is not met or not built is listed in `signoff/pending`.

## 2. Commands

Two commands cover the work, both run from the repository root.

| Command | Action |
|---|---|
| `make` | builds the GDS of every cell under `layout/cells/` into `build/gds/` |
| `make test` | runs the own tests (`tests/run.tcl`), the own layout checks and every sign-off run |

`make test` runs each sign-off with as many jobs as the machine has cores (`JOBS`, from `nproc`), prints the specification table of each sign-off run after its verdict, and ends by printing the pending list. `make hand` runs the hand analysis and rewrites `doc/hand-analysis.md`. `make` builds no netlist and no view, because the schematics are hand-written and no view exists yet.

## 3. Tools

The machine must hold Magic, Netgen, ngspice, KLayout, `signoff` (the sign-off command installed and tested on the design machine) and the sky130A process kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` checks that they are present and fails naming any that is missing. It installs only `make`, `tcl`, `tcllib`, `git`, `patch` and `python3-numpy` from the distribution, then runs `signoff lock` and `make test`. numpy serves only as the independent reference for the DFT of the FFT bench's post script in the own tests.

## 4. Sign-off and figures

`signoff` judges DRC, LVS, extraction, the specification rows over corners and the planted faults. The project writes no check of its own for any of them. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure is on the pending list, which is not a sign-off.

The configuration `signoff/primitives.toml` holds the primitive test cells against the project's own rows in `signoff/primitives.limits.toml`, at tt_27, ss_125 and ff_m40. Its `SIGNOFF PASS` covers those test cells and rows only, not the specification of the sampler. The files `signoff/bootswitch.limits.toml`, `signoff/sampler.limits.toml` and `signoff/sampler_full.limits.toml` are locked copies of the specification and are never edited here. `signoff lock` compares them, and the pending list, with the locked originals.

The configuration `signoff/bootswitch.toml` holds the bootstrapped switch against the locked rows of `signoff/bootswitch.limits.toml` on its RC-extracted netlist, with the planted fault `bootcap_tenth`. The configuration `signoff/bootswitch_crossings.toml` adds three crossing corners (ss_m40, ff_125 at 1.62 V and sf_125 with the capacitor low) for runs of single benches by hand, and is never signed off.

The configuration `signoff/sampler.toml` holds the sampler against the locked rows of `signoff/sampler.limits.toml` and the project's own rows `trim_range` and `held_mismatch` on its layout, extracted with capacitance only, with the planted faults `bootcap_tenth`, `trim_lsb_double`, `gate_open`, `ring_gap` and `centroid_swap`. It ends `SIGNOFF OPEN`, because the noise, supply current and stress benches are not built yet, and `make test` runs it after the bootstrapped switch. With wire resistance the sampler simulates about 25 times slower, which no CI run can hold, so the choice stands in `signoff/pending` as the row `sampler:pex`, which begins with 'tool:', and `signoff/sampler_rc.toml` runs the Ron and pedestal benches with wire resistance by hand. The configuration `signoff/sampler_crossings.toml` adds the crossing corners (ss_m40, sf_125, and ff_125, tt_m40 and ss_m40 at 1.62 V) for runs by hand. The configuration `signoff/vcmboost.toml` runs the gate drive's stress bench (`benches/boost_stress.tcl`) on its own RC-extracted layout by hand, and is never signed off, because its start-up forward bias exceeds 0.5 V (see the sampler's datasheet). The budget of the sign-off runs in CI is given in `doc/budget.md`.

Each run leaves its figures in `build/signoff/NAME/`, where NAME is the configuration's name. The table of rows is `spec/table.md`, every figure at every corner is in `spec/values.csv`, and `report.json` holds the verdict of each check. One bench can be run by itself while designing.

```
signoff sim signoff/primitives.toml switch_ron --corner ss_125
```

## 5. Own checks

`make check-ring` builds `ring_test` and reads its layout back in Magic. It fails when the tap diffusion or the metal 1 of any guard ring in the cell does not form one closed loop around the ring's inner box, and prints where each gap crosses the ring. Extraction and LVS cannot see such a gap, because a cut ring is still one net. `make check-ring RING_CELL=NAME` checks another cell that `guard_ring` has drawn, and `make checks` runs the check on every cell named in `RING_CELLS` of the Makefile (`ring_test`, `bootswitch`, `vcmboost` and `sampler`).

`make check-centroid` builds the MiM test array and the sampler and runs the array placement check `checks/centroid.tcl` on the array of each, which reads the unit map back from a Magic extraction of the layout. The option `-nets` names the plate nets of each side where a block's array has its own (`TOPP` and `OUTP`, `TOPN` and `OUTN`, and `VSS` for the dummies in the sampler). It fails when the map is not point-symmetric, when the centroid of either side lies more than 1/(4n) of a pitch from the array centre for n units a side, when the dummy ring is not complete, or when the layout disagrees with the placement file that the generator wrote beside the GDS.

## 6. Layout of the repository

The folders follow the flow from source to sign-off.

| Folder | Contents |
|---|---|
| `hand/` | hand analysis, one file a section, and the hand checks of the benches |
| `layout/lib/` | primitive generators, one a file, the kit rule table and the paint helpers |
| `layout/cells/` | test cells and blocks, one generator a file |
| `cells/` | hand-written schematics, one subcircuit a file |
| `benches/` | ngspice decks and their post scripts |
| `checks/` | own layout checks |
| `signoff/` | sign-off configurations, limits, pending list |
| `doc/` | design review table and hand analysis |
| `tests/` | test runner, suites, cases, planted faults and the misses list |
