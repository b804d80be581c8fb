# Run-time budget of continuous integration

## 1. Budget

A CI run must end within 60 minutes, and the plan sets that budget for a two-core machine. The target split is 5 minutes for the layouts and the own tests, 5 minutes for the sign-off runs of the primitives and the bootstrapped switch, and 40 minutes for the sampler with its planted faults. Every ngspice run uses one thread, and `make test` runs each sign-off with as many jobs as the machine has cores (`JOBS`, from `nproc`), so that many simulations run side by side. Where the total grows past 40 minutes for the sampler, the benches get shorter, never the corners or the samples.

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

The rows below compare the extracted sampler with the gate drives of the switches to VCM against the layout of commit fb16500, each pair run side by side on the same machine, which was loaded with other runs, so only their ratio is given. Both were made on a working copy of branch i19-boost before commit 91e589a, whose gate drives differ from the committed ones only in the sizes of their delay chain.

| Bench | Periods | CPU time with the gate drives (s) | CPU time at fb16500 (s) | Ratio | Made by |
|---|---|---|---|---|---|
| `ron` at tt_27 | 22.5 | 90.5 | 69.6 | 1.30 | ngspice with `rusage all` on the decks of `signoff sim signoff/sampler.toml ron --corner tt_27` |
| `fft` at tt_27, code 0 only | 22 | 163.9 | 113.4 | 1.45 | the same on the deck of the FFT bench cut to 22 periods |

At tt_27 the FFT bench's three codes with the gate drives took 531 s of CPU time at reltol 1e-4 against 864 s at reltol 1e-5 (ngspice on the FFT deck of `signoff run signoff/sampler.toml` with its tolerance line edited) and gave an SFDR of 89.12 against 95.06 dB, so the FFT deck keeps reltol 1e-4 and the pedestal deck alone keeps 1e-5.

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

`signoff run signoff/sampler.toml -j 8` at commit 0f4549c, with the gate drives of the switches to VCM, took 19 min 6 s on eight cores and 77 CPU minutes (spec 604 s, faults 542 s). The planted faults run one after another, so their 542 s does not shrink with more cores. With wire resistance the sampler simulates about 25 times slower, so the sampler is signed off with capacitance only (`tool:` row `sampler:pex`), and `signoff/sampler_rc.toml` runs the Ron and pedestal benches with wire resistance by hand.

`.ci/run` on a clean clone of branch i19-boost at commit 0f4549c, with `make test` still running each sign-off with `-j 2`, was stopped once the sampler's sign-off had started. Up to then it took 21 min for the own tests (553 cases), 5 min for the primitives and 11 min 17 s for the bootstrapped switch (spec 506 s, faults 171 s), with three other simulations beside it for its first 18 minutes. On two cores the sampler's sign-off would take about 43 minutes (68 CPU minutes of spec on two jobs, and the faults one after another), so the whole run would take about 80 minutes on a two-core machine. `make test` therefore gives each sign-off as many jobs as the machine has cores.

## 5. Measurements still owed

The plan's budget of 60 minutes on a two-core machine is not met. Most of the excess lies outside the sampler (own tests, primitives and the bootstrapped switch, about 37 minutes against the 10 minutes of the target split), and the sampler's own 43 minutes on two cores are 3 minutes over its 40, after the FFT deck's tolerance was relaxed to the plan's. The periods of the benches that are not built yet are the plan's, not measured, and once they are built the benches, not the corners or the samples, must get shorter.
