# sampler: differential bottom-plate track-and-hold with 4-bit pedestal trim

## 1. Description

The sampler is a differential bottom-plate track-and-hold for a 10-bit converter at 50 MS/s. Each side samples its input onto a hold capacitor of eight MiM units of 8.35 x 8.35 um through a constant-VGS bootstrapped switch (`bootswitch`). The bottom plate of each hold capacitor is the held output, and a bottom-plate switch of 12 fingers of 1.5 um ties it to VCM in track. In hold the reset switches (2 fingers of 1.5 um) tie both top plates to VCM, so that each held output stands at VCM - a (Vin - VCM) plus its pedestal. A clock generator of static gates makes the track phase, the advanced bottom-plate phase and the hold phase from CLK. The bottom-plate switches open first, the bootstrapped switches next and the reset switches last.

Each side carries a 4-bit trim of dummy switches of 8, 4, 2 and 1 units of 0.86 um at L = 0.15 um on its held node, drain and source both on that node and body at VSS. A set bit passes the bottom-plate phase to its dummy's gate, so that the dummy's gate falls after the bottom-plate switch is off and its channel charge lands on the held node. A cleared bit holds the gate at VSS. A signed trim code c sets TRIMN to c for c > 0 and TRIMP to -c for c < 0.

The schematic is `cells/sampler.spice`. The layout (`layout/cells/sampler.tcl`) covers 13831 um2 and symmetric about its vertical axis. Both sides share one 6 x 6 common-centroid MiM array, in which the P and N units alternate in the inner 4 x 4 and a ring of dummy units on VSS surrounds them, all inside a p-tap guard ring on VSS. Each bootstrapped switch is built from its own generator, placed once a side (the N side mirrored) and sits in its own n-well guard ring. The bottom-plate and reset switches share one p-well island on the axis with their body on VCM. The trims are mirrored, and the clock generator sits on the axis. The main switch gate of each side is joined to its bootstrap node by a strap drawn in the sampler, so that a fault can cut one side alone.

## 2. Pins

The cell has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.8 V |
| VSS | supply | ground and substrate |
| CLK | input | high in track, low in hold, 50 MHz |
| INP, INN | analog | differential input around VCM, 1.0 Vpp differential at full scale |
| VCM | analog | 0.9 V, common mode of the inputs and of the held outputs |
| OUTP, OUTN | analog | held outputs, the bottom plates of the hold capacitors |
| TRIMP3 to TRIMP0 | static input | trim word of the positive side, MSB first |
| TRIMN3 to TRIMN0 | static input | trim word of the negative side, MSB first |

The top cell also labels the top plates TOPP and TOPN, and the main switch gate and both bootstrap capacitor plates of each side as XBOOTP_GATE, XBOOTP_CTOP, XBOOTP_CBOTTOM and the same with XBOOTN. Magic accepts no '/' in a label, and signoff joins the schematic's hierarchical names with '_' where LVS matches, so a bench that probes `v(xdut.xbootp.gate)` reads the same net on the schematic, on the extracted layout and under a layout fault.

## 3. Characteristics

The figures below were made by `signoff run signoff/sampler.toml -j 2` at commit 2bed688 on the extracted layout, with capacitance only (section 8 gives the reason and the figures with wire resistance). Ron is read on the positive side by `benches/ron_sampler.sp` with the post `benches/ron.tcl`, beside the bottom-plate switch's Ron. SFDR is the lowest of the three FFT runs at signed codes -15, 0 and +15 (`benches/fft.sp` with `benches/fft.tcl`, 1.0 Vpp differential at 31/64 fs, 64 samples each read at the end of its hold phase). The trim figures come from the pedestal bench (`benches/pedestal.sp` with `benches/pedestal.tcl`).

| Corner | Ron max (ohm) | Bottom-plate Ron (ohm) | SFDR at -15 / 0 / +15 (dB) | SFDR (dB) | Trim unit (mV) | residue_span (mV) | trim_range (mV) |
|---|---|---|---|---|---|---|---|
| tt_27 | 66.32 | 179.0 | 92.71 / 92.15 / 94.08 | 92.15 | 0.8042 | 0.4070 | 12.0609 |
| ss_125 (res high, cap low) | 100.98 | 221.8 | 83.95 / 84.79 / 84.02 | 83.95 | 0.9049 | 0.4579 | 13.5712 |
| ff_m40 (res low, cap high) | 45.63 | 137.9 | 91.55 / 91.56 / 91.42 | 91.42 | 0.7326 | 0.3708 | 10.9872 |

The limits are 200 ohm for Ron, at least 62 dB of SFDR, at most 0.5 mV of residue_span and the project's own bound of at least 7.5 mV of trim_range. Every row is met at the three corners. On the schematic (commit 393f620) the same benches gave Ron of 62.03, 93.77 and 43.23 ohm and SFDR of 93.01, 91.06 and 90.11 dB, so the layout costs 7 dB of SFDR at ss_125 and little elsewhere. The held-node wiring of section 6.1 raised the trim unit by 4 to 5 % against the layout before it (0.7684, 0.8600 and 0.7033 mV at commit 89d5f3a), which takes residue_span at ss_125 from 0.4336 to 0.4579 mV, closer to its 0.5 mV. The area row, a stretch row of at most 20000 um2, is met with 13831 um2.

## 4. Pedestal and trim calibration

The pedestal bench walks all 31 signed codes in one transient, one hold phase each, with the trim pins changed during track. The level of each code is the differential held output at the end of hold less its value at the end of track. The chosen code is the one whose level lies nearest zero. A short run at that code with `alterparam` and `reset`, which keeps the run's mismatch, prints `trimmed`. The table below gives, from the same run as section 3, the pedestal at code zero (`untrimmed`), the chosen code, the trimmed pedestal and each side's pedestal at code zero.

| Corner or sample | untrimmed (mV) | Chosen code | trimmed (mV) | residue_span (mV) | Positive side (mV) | Negative side (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 0.0053 | 0 | 0.0053 | 0.4070 | -9.8908 | -9.8855 |
| ss_125 | 0.0067 | 0 | 0.0068 | 0.4579 | -11.1692 | -11.1625 |
| ff_m40 | 0.0044 | 0 | 0.0044 | 0.3708 | -8.9168 | -8.9124 |
| tt_27 sample 1 | 0.0563 | 0 | 0.0564 | 0.4124 | -9.8455 | -9.9017 |
| tt_27 sample 2 | 0.0006 | 0 | 0.0006 | 0.4258 | -9.8703 | -9.8709 |
| tt_27 sample 3 | 0.0157 | 0 | 0.0157 | 0.4142 | -9.8722 | -9.8879 |
| tt_27 sample 4 | 0.0118 | 0 | 0.0118 | 0.4188 | -9.9032 | -9.8913 |
| tt_27 sample 5 | 0.0188 | 0 | 0.0188 | 0.4268 | -9.8926 | -9.9115 |
| tt_27 sample 6 | 0.0363 | 0 | 0.0362 | 0.4356 | -9.9280 | -9.8917 |
| tt_27 sample 7 | 0.0222 | 0 | 0.0220 | 0.4114 | -9.8946 | -9.8724 |
| tt_27 sample 8 | 0.0069 | 0 | 0.0069 | 0.4190 | -9.8661 | -9.8591 |

The trimmed pedestal is at most 0.0564 mV over the eight samples (sample 1) and 0.0068 mV over the corners, against the limit of 0.5 mV. Every corner and sample takes code zero, because the differential pedestal at code zero is already far smaller than half a trim unit. The layout before the held-node wiring of section 6.1 left a systematic differential pedestal of about 0.03 mV (commit 89d5f3a), and the mirror-matched wiring takes it to 0.004 to 0.007 mV. The extraction draws each finger as a device of its own, so its mismatch averages over the fingers, and the untrimmed spread of the eight samples is 0.027 mV rms against 0.1145 mV rms on the schematic, where each switch's fingers are one instance. The hand analysis gives 0.031 mV rms with independent fingers and 0.106 mV rms with the fingers as one instance.

The deck sets reltol 1e-5 and vntol 1e-7. `tclsh hand/pedestal_check.tcl tolerance` ran sample 8 at tt_27 on the schematic with both tolerances ten times tighter, and `trimmed` moved from 0.2385 to 0.2374 mV, by 0.0011 mV against the 0.05 mV allowed. That run was made before the merge with the stress-sized bootstrapped switch and was not repeated on the extracted layout.

## 5. Hand comparisons

The hand analysis (`make hand`, printed in the hand analysis of the sampler) takes the channel charge of each switch from an operating point. It gives a trim unit of 0.724, 0.836 and 0.651 mV at tt_27, ss_125 with low capacitance and ff_m40 with high capacitance. The schematic bench gave 0.7462, 0.8530 and 0.6734 mV (commit 393f620), and the extracted layout 0.8042, 0.9049 and 0.7326 mV (section 3), so the hand unit is 3 to 11 % low. It gives a pedestal per side of 8.48 mV at tt_27 against 8.58 mV on the schematic and 9.89 mV on the extracted layout (17 % above hand). The own test `pedestal_hand_corners` compares the hand trim unit and pedestal per side with the schematic bench within 25 % at the three corners.

## 6. Held node capacitance

The project's own row `held_mismatch` holds the parasitic capacitance of the two held nodes within 1 % of each other (the difference over the mean), because a difference between the sides turns into a differential gain error and moves the pedestal of one side against the other. The command bench `benches/held_caps.tcl` measures it at every corner. It biases the sampler as in hold (CLK low, the inputs, VCM and both held nodes at 0.9 V, every trim bit cleared) with a source on each held node and on each top plate, and runs an AC analysis at 1 MHz with every port at AC ground. The held node of each side is driven in turn. The current of its source gives the whole capacitance of the node, and the current of the top plate's source gives the capacitance between the plates. Their difference is the held node's extra capacitance (`held_p`, `held_n`), which holds the bottom plate's parasitic, the wiring, and the junction and overlap capacitance of the bottom-plate switch and the trim dummies. The bench also prints the capacitance between the plates (`plates_p`, `plates_n`) and the sum of the extraction capacitors from each held net to other nets (`wire_p`, `wire_n`). It fails when the netlist is empty, when a line cannot be read, or when a held node, its top plate or the MiM capacitor between them is missing.

The figures below were made by `signoff sim signoff/sampler.toml held_caps --schematic` on the schematic item. The schematic has no wiring and no plate parasitic, so both sides are equal and the row is met with 0 %.

| Corner | Between the plates (fF) | Held node extra (fF) | held_mismatch (%) |
|---|---|---|---|
| tt_27 | 1156.0 | 18.692 | 0 |
| ss_125 (res high, cap low) | 1006.0 | 19.492 | 0 |
| ff_m40 (res low, cap high) | 1317.9 | 17.247 | 0 |

The hand check `tclsh hand/hold_check.tcl` runs the bench on the extracted netlist at the three corners. It compares the capacitance between the plates of each side with the hand value from the kit's area and perimeter terms (within 5 %), and the extra capacitance of each held node with the hand analysis's Cextra less the 50 fF bench load, which the extracted netlist does not carry (within 25 %). Every comparison prints both values and the difference. On the schematic the plates agree exactly, and the own test `hold_schematic_devices` finds 18.692 fF of switch and dummy capacitance at tt_27 against 18.030 fF by hand (3.7 % above).

### 6.1 Held node wiring of the layout

The held node of each side is drawn as follows. The MiM array is built with the trimmed wiring of `prim::mim_array` (`-trim 1`). Each P or N track on metal 2 starts at its own bus and ends at the highest unit it serves, so a column without a unit of that side carries no track, and the four tracks of a side reach 210.9 um in all. Only the two columns of dummies carry a dummy track, and every other dummy joins its row neighbour in metal 3, so no VSS track runs beside a held-node track. The bottom buses run only between the first and the last track of their side, in the order P, N and dummy downwards. The N bus lies 1.2 um from the dummy bus and from the P bus, as far as the P bus lies from the bottom row of dummy plates. The VSS plate that was drawn under the N bus to match it to the P bus is removed. Instead, the array is placed 5.1 um right of the axis, so that the P bus ends as far right of the axis as the N bus starts left of it, and both buses are 43.1 um long. Both held nodes drop on mirror lines 4.0 um outside the first P track, and cross the p-tap ring and the dummy bus on metal 2. The wire from the bottom-plate switch over the trim dummies ends at the outermost dummy.

The table below gives the metal on OUTP in Magic's extraction of `build/gds/sampler.gds` (`extract all` in the kit's default style), at commit 47fd9ef before the change and at commit 161f3e6 after it. OUTN carries the same metal 3 and 112.1 um2 of metal 2 with 461.5 um of edge after the change.

| Layer on OUTP | Area before (um2) | Edge before (um) | Area after (um2) | Edge after (um) |
|---|---|---|---|---|
| Metal 2 | 237.9 | 962.4 | 108.3 | 448.3 |
| Metal 3 | 718.8 | 567.7 | 672.9 | 460.2 |

The figures below were made at both commits by `make build/gds/sampler.gds`, `signoff run signoff/sampler.toml -j 2 --only drc,lvs,pex` and `signoff sim signoff/sampler.toml held_caps`. DRC, LVS and the extraction pass at both commits. `make checks` finds every guard ring closed and the array in common-centroid order after the change.

| Corner | held_p before (fF) | held_n before (fF) | held_mismatch before (%) | held_p after (fF) | held_n after (fF) | held_mismatch after (%) |
|---|---|---|---|---|---|---|
| tt_27 | 163.99 | 163.59 | 0.2440 | 97.058 | 97.578 | 0.5341 |
| ss_125 (res high, cap low) | 167.64 | 167.24 | 0.2387 | 100.71 | 101.23 | 0.5148 |
| ff_m40 (res low, cap high) | 160.27 | 159.87 | 0.2497 | 93.334 | 93.854 | 0.5553 |

The extra capacitance of each held node falls by 66 to 67 fF, and held_mismatch stays within its 1 % at every corner. The extraction capacitors on OUTP sum to 91.2 fF after the change, against 159.8 fF before. Of them 36.0 fF go to VSS (106.3 fF before), 27.9 fF to TOPP (29.7 fF), 15.3 fF to OUTN (10.0 fF), 5.2 fF to TOPN (6.8 fF) and 3.7 fF to VCM (3.7 fF). The coupling to OUTN grows, because the two sides' tracks now share their channels 1.1 um apart without a dummy track between them, and the N tracks cross the P bus. About 13 fF of the coupling to TOPP is the kit's metal 4 to metal 3 area term over the MiM contact pads of the eight units, where the capacitor's own top plate shields the bottom plate.

The sign-off of section 3 (`signoff run signoff/sampler.toml -j 2` at commit 2bed688) measured `held_mismatch` at 0.5341, 0.5148 and 0.5553 % at tt_27, ss_125 and ff_m40, the same as the table above.

### 6.2 Hand comparison on the layout

The hand analysis takes the bottom plate of each unit as drawn, which is the metal 3 of the plate with its MiM enclosure (8.63 um square at the 8.35 um unit) and the stub of 1.0 x 2.5 um across its channel, with the kit's metal 3 area and perimeter terms. This gives 20.6 fF a side at 8.35 um, against 17.9 fF for the bare unit before. The routing is the drawn wiring of one side, which is 210.9 um of 0.5 um metal 2 tracks, 43.1 um of 1.0 um metal 3 bus, 26.4 um of 0.5 um metal 3 from the bottom-plate switch and 6.8 um of 0.3 um metal 2 under the dummy bus, each taken to substrate over its area and both edges with the kit's terms. This gives 24.7 fF, against the 10 fF allowance before.

The table below gives the hand comparison of `tclsh tests/run.tcl hold_check` (case `hold_built_extra`). The hand figure is Cextra less the 50 fF bench load. The figures before the change are the held_caps figures of section 6.1 against the hand analysis of commit 47fd9ef.

| Corner | Extracted before (fF) | Hand before (fF) | Difference before | Extracted after, OUTP and OUTN (fF) | Hand after (fF) | Difference after |
|---|---|---|---|---|---|---|
| tt_27 | 164.0 | 45.9 | +257 % | 97.1 and 97.6 | 63.3 | +53.3 % and +54.1 % |
| ss_125 | 167.6 | 47.3 | +254 % | 100.7 and 101.2 | 64.8 | +55.5 % and +56.3 % |
| ff_m40 | 160.3 | 45.1 | +255 % | 93.3 and 93.9 | 62.5 | +49.2 % and +50.1 % |

The case still fails its 25 % and stays listed in `tests/misses`. The hand counts each plate and wire to substrate only, while the extraction also counts the coupling to the top plates, to the other held node and to VCM (about 52 fF on OUTP at tt_27). The comparison of the plates (`hold_built_capacitor`) passes with +2.1 to +2.8 %.

With the drawn plate and routing, the hand Cextra at ss_125 is 115.1 fF with the load, and the hand noise sizing asks for a unit of 8.45 um instead of the drawn 8.35 um. At the drawn unit the input-referred noise by hand at ss_125 with low capacitance is about 110.7 uV against the 110 uV target. The layout and the schematic keep the 8.35 um unit. Whether to grow the unit is open, and the noise bench on the extracted netlist has not been run.

## 7. Planted faults

The run of section 3 plants five faults, each a patch under `tests/faults/` whose build remakes the sampler's GDS, and catches all five (faults 5 of 5, 328 s).

| Fault | What the patch plants | Caught by |
|---|---|---|
| `bootcap_tenth` | the P side's bootstrap capacitor at a tenth of its area, as a second switch cell and schematic | `spec:ron_max` |
| `trim_lsb_double` | the P side's LSB dummy at 1.72 um in layout and schematic | `spec:residue_span` |
| `gate_open` | the P side's gate strap left out | `lvs` |
| `ring_gap` | a gap in the array's p-tap guard ring | `make check-ring RING_CELL=sampler` ("diffusion does not close") |
| `centroid_swap` | one P and one N unit of the array swapped | `make check-centroid` ("not point-symmetric") |

The own test `pedestal_disconnected_trim` runs the pedestal bench on the schematic with the negative side's dummies held at VSS and gets a trim_range of 0.0003 mV, which fails the own row.

## 8. Wire resistance

The sign-off extracts the sampler with capacitance only. With wire resistance the netlist has 8847 resistors, and the Ron bench took 48 s a simulated clock period against 1.9 s with capacitance only (`signoff sim` of the Ron bench at tt_27 with a configuration of each kind kept out of the repository, on the GDS of branch i13-layout at commit 541d8dd). The sign-off's 1233 simulated periods would take about 8 hours on two cores, so the choice is held by the `tool:` row `sampler:pex` and the row `eupsamplecells:run:rc_extraction` of `signoff/pending`. The configuration `signoff/sampler_rc.toml` keeps wire resistance and is run by hand. `signoff sim signoff/sampler_rc.toml ron -j 3` at commit 89d5f3a gave the figures below, 23 min on three cores, on the layout before the held-node wiring of section 6.1.

| Corner | Ron max, R and C (ohm) | Ron max, C only (ohm) | Bottom-plate Ron, R and C (ohm) | VGS smallest, R and C (V) |
|---|---|---|---|---|
| tt_27 | 109.93 | 66.31 | 205.3 | 1.4220 |
| ss_125 | 144.57 | 100.96 | 247.3 | 1.3822 |
| ff_m40 | 89.21 | 45.62 | 164.8 | 1.4559 |

Wire resistance adds 43 to 44 ohm to the main switch's path, so the row of 200 ohm is met with 55 ohm of margin at ss_125.

`signoff sim signoff/sampler_rc.toml pedestal --corner tt_27,ss_125 -j 2 --samples 0` at commit bb4e2c4, with the bench's time-out raised to 90 minutes in that configuration, gave the figures below in 43 min on two cores. Both runs were made on the layout before the held-node wiring of section 6.1, and ff_m40 and the mismatch samples were not run.

| Corner | untrimmed (mV) | Chosen code | trimmed (mV) | residue_span (mV) | trim_range (mV) | Trim unit (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 0.0218 | 0 | 0.0212 | 0.3882 | 11.541 | 0.7695 |
| ss_125 | 0.0240 | 0 | 0.0240 | 0.4353 | 12.949 | 0.8633 |

With wire resistance the trim figures move by less than 0.5 % from those with capacitance only on the same layout (`signoff run signoff/sampler.toml -j 2` at commit 89d5f3a), and the systematic pedestal falls from about 0.03 to about 0.02 mV. The FFT bench with wire resistance would take about 2.6 hours a corner and was not run.

## 9. Run time

The sampler's sign-off took 28 min 0 s on two cores in the run of section 3 (spec 1351 s, faults 328 s), with other runs beside it on the machine. The run at commit 89d5f3a, before the held-node wiring, took 24 min 13 s (spec 1207 s, faults 245 s). `doc/budget.md` gives the seconds per clock period and the CI time.

## 10. Open items

The noise, supply current, stress, feedthrough and jitter benches are not built. The held nodes carry about 1.5 times the extra capacitance that the hand analysis gives from the drawn plate and wiring, and at the drawn 8.35 um unit the hand noise at ss_125 is about 110.7 uV against the 110 uV row (section 6.2). The FFT bench was not run with wire resistance. The symbol, LEF and behavioural model views do not exist. Each of these that the specification names is a row of `signoff/pending`.
