# Run-time budget of continuous integration

## 1. Budget

A CI run must end within 60 minutes on a two-core machine. The target split is 5 minutes for the layouts and the own tests, 5 minutes for the sign-off runs of the primitives and the bootstrapped switch, and 40 minutes for the sampler with its planted faults. Every ngspice run uses one thread, and `make test` runs each sign-off with `-j 2`, so two simulations run side by side. Where the total grows past 40 minutes for the sampler, the benches get shorter, never the corners or the samples.

## 2. Simulation speed

The sampler has no layout yet, so its speed is measured on its schematic and projected to the extracted netlist with the ratio that the bootstrapped switch shows between its schematic and its extracted layout. The table below gives the measured wall time of one ngspice thread for one run and the seconds per simulated clock period of 20 ns. Each figure was made at tt_27 on a machine shared with other runs, so the figures scatter by about 10 %.

| Netlist | Bench | Periods | Run (s) | Seconds per period | Made by |
|---|---|---|---|---|---|
| sampler, schematic | `pedestal` (walk and short run) | 36 | 37.0 | 1.03 | `signoff sim signoff/sampler.toml pedestal --corner tt_27 --schematic --samples 0 -j 1` |
| sampler, schematic | `ron` | 22.5 | 17.8 | 0.79 | `signoff sim signoff/sampler.toml ron --corner tt_27 --schematic --samples 0 -j 1` |
| sampler, schematic | `fft` (three codes) | 198 | 164 | 0.83 | `signoff sim signoff/sampler.toml fft --corner tt_27 --schematic` at commit 393f620, whole command |
| bootswitch, schematic | `ron` | 22.5 | 3.16 | 0.14 | ngspice on the deck of `signoff sim signoff/bootswitch.toml ron --corner tt_27 --schematic` |
| bootswitch, extracted with R and C | `ron` | 22.5 | 35.7 | 1.59 | ngspice on the deck of `signoff sim signoff/bootswitch.toml ron --corner tt_27` |
| bootswitch, extracted with C only | `ron` | 22.5 | 5.97 | 0.27 | the same with `parasitics = "c"` in a configuration kept out of the repository |

The extracted bootstrapped switch runs 11.3 times slower than its schematic with wire resistance and 1.9 times slower with capacitance only. The sampler's schematic takes 1.03 s a period in the pedestal deck, so its extracted netlist is projected at 11.6 s a period with wire resistance and at 1.95 s a period with capacitance only. Note that capacitance alone reads the bootstrapped switch's Ron at 67.5 ohm against 90.6 ohm with wire resistance (tt_27).

## 3. Runs of signoff/sampler.toml

The table below counts the simulated clock periods of one run of `signoff/sampler.toml` over its three corners and its eight mismatch samples at tt_27. The pedestal bench holds the whole calibration in each run, a walk of 33 periods over all 31 codes and one short run of 3 periods at the chosen code, and never runs one transient a code. A planted fault re-runs only the row it names. The FFT bench runs 64 samples after two settling periods at each of three codes. The benches that are not built yet are counted with the periods that the plan gives them, the stress bench with four transients of 10 periods among them.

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
| faults `gate_open`, `ring_gap`, `centroid_swap` | not built | none (LVS and own checks) | | 0 |
| Total | | 41 | | 1611 |

## 4. Projected time

The projection below multiplies the 1611 periods by the seconds per period of section 2 and divides by the two cores. Extraction and LVS of the sampler add about a minute, which is not counted.

| Netlist of the sampler | Seconds per period | CPU time (min) | Wall time on two cores (min) |
|---|---|---|---|
| schematic | 1.03 | 27.7 | 13.8 |
| extracted, capacitance only | 1.95 | 52.4 | 26.2 |
| extracted, R and C | 11.6 | 311 | 156 |

The rest of `make test` was measured in one run of `make test` on this branch (16 min 13 s in all). The own tests took about 11.8 minutes, the primitives' sign-off about 0.4 minutes and the bootstrapped switch's sign-off about 3.5 minutes. The sampler's sign-off on its schematic took 5 min 8 s on two cores before the FFT bench was added (`signoff run signoff/sampler.toml -j 2`, spec 211 s and faults 96 s). With the FFT bench it took 9 min 18 s (spec 464 s, faults 94 s) at commit 393f620, and `make test` now runs it.

With the extracted sampler at capacitance only, a CI run is projected at about 16 + 26 = 42 minutes, which is inside the 60 minutes and meets the 40 minutes for the sampler. With wire resistance the sampler alone is projected at 156 minutes, and even its pedestal runs with their fault (504 periods, 49 minutes on two cores) pass the 40 minutes, so no shortening of the other benches can fit it. The sampler is therefore to be extracted with capacitance only, and its Ron row then reads low by the wire resistance, which the bootstrapped switch's own sign-off holds with R and C. The own tests take more than twice their 5 minutes, mostly in the Magic builds of the generator cases and in the patched copy of the bootstrap capacitor at a tenth.

## 5. Measurements still owed

The seconds per period of the extracted sampler replace the projection of section 2 once the sampler's layout exists, and this table is then made again from that run. The periods of the benches that are not built yet are the plan's, not measured.
