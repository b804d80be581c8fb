# Run-time budget of continuous integration

## 1. Budget

A CI run must end within 60 minutes on a two-core machine. The target split is 5 minutes for the layouts and the own tests, 5 minutes for the sign-off runs of the primitives and the bootstrapped switch, and 40 minutes for the sampler with its planted faults. Every ngspice run uses one thread, and `make test` runs each sign-off with `-j 2`, so two simulations run side by side. Where the total grows past 40 minutes for the sampler, the benches get shorter, never the corners or the samples.

## 2. Simulation speed

The table below gives the measured wall time of one ngspice thread for one run and the seconds per simulated clock period of 20 ns, at tt_27. Each figure was made on a machine shared with other runs, so the figures scatter by about 10 %.

| Netlist | Bench | Periods | Run (s) | Seconds per period | Made by |
|---|---|---|---|---|---|
| sampler, schematic | `pedestal` (walk and short run) | 36 | 37.0 | 1.03 | `signoff sim signoff/sampler.toml pedestal --corner tt_27 --schematic --samples 0 -j 1` |
| sampler, schematic | `ron` | 22.5 | 17.8 | 0.79 | `signoff sim signoff/sampler.toml ron --corner tt_27 --schematic --samples 0 -j 1` |
| sampler, schematic | `fft` (three codes) | 198 | 164 | 0.83 | `signoff sim signoff/sampler.toml fft --corner tt_27 --schematic` at commit 393f620, whole command |
| sampler, extracted with C only | `ron` | 22.5 | 42.5 | 1.9 | `signoff sim` of the Ron bench with `parasitics = "c"`, whole command, on the GDS of branch i13-layout at commit 541d8dd |
| sampler, extracted with R and C | `ron` | 22.5 | 1077 | 48 | the same with `parasitics = "rc"` |
| sampler, extracted with R and C | `ron`, three corners side by side | 22.5 | 1385 | 62 | `signoff sim signoff/sampler_rc.toml ron -j 3` at commit 89d5f3a |
| bootswitch, extracted with R and C | `ron` | 22.5 | 35.7 | 1.59 | ngspice on the deck of `signoff sim signoff/bootswitch.toml ron --corner tt_27` |

The extracted sampler with wire resistance holds 8847 resistors and runs 25 times slower than with capacitance only. The earlier projection from the bootstrapped switch's ratio (11.6 s a period) was too low by a factor of four.

## 3. Runs of signoff/sampler.toml

The table below counts the simulated clock periods of one run of `signoff/sampler.toml` over its three corners and its eight mismatch samples at tt_27. The pedestal bench holds the whole calibration in each run, a walk of 33 periods over all 31 codes and one short run of 3 periods at the chosen code, and never runs one transient a code. The FFT bench runs 64 samples after two settling periods at each of three codes. A planted fault re-runs only the row it names. The held-node bench is one AC analysis a corner. The benches that are not built yet are counted with the periods that the plan gives them.

| Bench or fault | Status | Runs | Periods a run | Periods |
|---|---|---|---|---|
| `ron` | built | 3 | 22.5 | 67.5 |
| `pedestal` | built | 11 (3 corners, 8 samples) | 36 | 396 |
| `fft` | built | 3 | 198 | 594 |
| `held_caps` | built | 3 | none (`.ac`) | 0 |
| `noise` | not built | 3 | none (`.noise`) | 0 |
| `supply` | not built | 3 | 10 | 30 |
| `stress` | not built | 3 | 40 | 120 |
| `feedthrough` | not built | 3 | 10 | 30 |
| `jitter` | not built | 3 | 66 | 198 |
| fault `bootcap_tenth` (row `ron_max`) | built | 3 | 22.5 | 67.5 |
| fault `trim_lsb_double` (row `residue_span`) | built | 3 | 36 | 108 |
| faults `gate_open`, `ring_gap`, `centroid_swap` | built | none (LVS and own checks, one build each) | | 0 |
| Total built | | 26 | | 1233 |
| Total with the benches not built | | 41 | | 1611 |

## 4. Measured time

`signoff run signoff/sampler.toml -j 2` at commit 89d5f3a, on the layout extracted with capacitance only, took 24 min 13 s on two cores (spec 1207 s, faults 245 s). The 1233 built periods at 1.9 s a period come to 39 CPU minutes, or 20 minutes on two cores, which agrees with the spec's 1207 s. With wire resistance the same periods at 48 s would take about 8.2 hours on two cores, so the sampler is signed off with capacitance only (`tool:` row `sampler:pex`), and `signoff/sampler_rc.toml` runs the Ron and pedestal benches with wire resistance by hand.

The last whole CI run before the layout, `.ci/run` on a clean clone at commit 4a4de41, took 1962 s, of which the sampler's sign-off on its schematic took about 9 minutes. The first whole CI run with the sampler on its layout, `.ci/run` on a clean clone at commit cdec65b, took 2872 s (47.9 minutes) on this machine, with other runs beside it. In it the own tests passed 501 cases, and the sampler's sign-off took spec 1220 s and faults 232 s. The benches not built yet would add about 378 periods, or about 6 minutes on two cores, which leaves about 6 minutes of the 60.

## 5. Measurements still owed

The periods of the benches that are not built yet are the plan's, not measured. Once they are built the CI run is near its 60 minutes, and the benches, not the corners or the samples, must then get shorter.
