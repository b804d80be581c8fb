# sampler: differential bottom-plate track-and-hold with 4-bit pedestal trim

## 1. Description

The sampler is a differential bottom-plate track-and-hold for a 10-bit converter at 50 MS/s. Each side samples its input onto a hold capacitor of eight MiM units of 8.35 x 8.35 um through a constant-VGS bootstrapped switch (`bootswitch`). The bottom plate of each hold capacitor is the held output, and a bottom-plate switch of 12 fingers of 1.5 um ties it to VCM in track. In hold the reset switches (2 fingers of 1.5 um) tie both top plates to VCM, so that each held output stands at VCM - a (Vin - VCM) plus its pedestal. A clock generator of static gates makes the track phase, the advanced bottom-plate phase and the hold phase from CLK. The bottom-plate switches open first, the bootstrapped switches next and the reset switches last.

Each side carries a 4-bit trim of dummy switches of 8, 4, 2 and 1 units of 0.86 um at L = 0.15 um on its held node, drain and source both on that node and body at VSS. A set bit passes the bottom-plate phase to its dummy's gate, so that the dummy's gate falls after the bottom-plate switch is off and its channel charge lands on the held node. A cleared bit holds the gate at VSS. A signed trim code c sets TRIMN to c for c > 0 and TRIMP to -c for c < 0.

The cell is a schematic only (`cells/sampler.spice`). Its layout is not drawn yet, so every figure below was measured on the schematic.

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

## 3. Characteristics

The figures below were made by `signoff run signoff/sampler.toml -j 2` at commit 393f620 on the schematic items of each row. Ron is read on the positive side by `benches/ron_sampler.sp` with the post `benches/ron.tcl`. SFDR is the lowest of the three FFT runs at signed codes -15, 0 and +15 (`benches/fft.sp` with `benches/fft.tcl`, 1.0 Vpp differential at 31/64 fs, 64 samples each read at the end of its hold phase). The trim figures come from the pedestal bench (`benches/pedestal.sp` with `benches/pedestal.tcl`).

| Corner | Ron max (ohm) | SFDR at -15 / 0 / +15 (dB) | SFDR (dB) | Trim unit (mV) | residue_span (mV) | trim_range (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 62.03 | 93.01 / 93.56 / 93.20 | 93.01 | 0.7462 | 0.3741 | 11.1933 |
| ss_125 (res high, cap low) | 93.77 | 91.42 / 92.92 / 91.06 | 91.06 | 0.8530 | 0.4284 | 12.7945 |
| ff_m40 (res low, cap high) | 43.23 | 90.11 / 91.44 / 90.43 | 90.11 | 0.6734 | 0.3384 | 10.1000 |

The limits are 200 ohm for Ron, at least 62 dB of SFDR, at most 0.5 mV of residue_span and the project's own bound of at least 7.5 mV of trim_range. Every row is met on the schematic at the three corners.

## 4. Pedestal and trim calibration

The pedestal bench walks all 31 signed codes in one transient, one hold phase each, with the trim pins changed during track. The level of each code is the differential held output at the end of hold less its value at the end of track. The chosen code is the one whose level lies nearest zero. A short run at that code with `alterparam` and `reset`, which keeps the run's mismatch, prints `trimmed`. The table below gives, from the same run as section 3, the pedestal at code zero (`untrimmed`), the chosen code, the trimmed pedestal and each side's pedestal at code zero.

| Corner or sample | untrimmed (mV) | Chosen code | trimmed (mV) | residue_span (mV) | Positive side (mV) | Negative side (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 0.0003 | 0 | 1.0e-10 | 0.3741 | -8.5763 | -8.5760 |
| ss_125 | 0.0004 | 0 | 1.1e-10 | 0.4284 | -9.8111 | -9.8115 |
| ff_m40 | 0.0012 | 0 | 4.0e-10 | 0.3384 | -7.6682 | -7.6693 |
| tt_27 sample 1 | 0.0033 | 0 | 0.0032 | 0.4053 | -8.5933 | -8.5967 |
| tt_27 sample 2 | 0.1219 | 0 | 0.1234 | 0.4065 | -8.6732 | -8.5513 |
| tt_27 sample 3 | 0.0459 | 0 | 0.0473 | 0.3946 | -8.6223 | -8.5764 |
| tt_27 sample 4 | 0.0653 | 0 | 0.0649 | 0.3995 | -8.6144 | -8.5491 |
| tt_27 sample 5 | 0.0898 | 0 | 0.0906 | 0.4986 | -8.5837 | -8.4939 |
| tt_27 sample 6 | 0.0690 | 0 | 0.0694 | 0.4031 | -8.6070 | -8.5380 |
| tt_27 sample 7 | 0.1199 | 0 | 0.1200 | 0.3895 | -8.6172 | -8.4973 |
| tt_27 sample 8 | 0.2375 | 0 | 0.2373 | 0.4289 | -8.5043 | -8.7418 |

The trimmed pedestal is at most 0.2373 mV over the eight samples (sample 8), against the limit of 0.5 mV. Every corner and sample takes code zero, because the differential pedestal at code zero is already smaller than half a trim unit. Note that the trimmed figure of the corners without mismatch lies near 1e-10 mV, which is listed under `as_printed` of the bench. The residue_span of sample 5 is 0.4986 mV, only 0.0014 mV under 0.5 mV. The residue_span row binds at the three corners only, but a sampler whose mismatch widens one gap a little more would then leave some pedestals untrimmable to 0.5 mV.

The deck sets reltol 1e-5 and vntol 1e-7. `tclsh hand/pedestal_check.tcl tolerance` ran sample 8 at tt_27 with both tolerances ten times tighter, and `trimmed` moved from 0.2385 to 0.2374 mV, by 0.0011 mV against the 0.05 mV allowed. That run was made before the merge with the stress-sized bootstrapped switch, which is why its trimmed figure differs from the table above by 0.0012 mV.

## 5. Hand comparisons

The hand analysis (`make hand`, printed in the hand analysis of the sampler) takes the channel charge of each switch from an operating point. It gives a trim unit of 0.724, 0.836 and 0.651 mV at tt_27, ss_125 with low capacitance and ff_m40 with high capacitance, against 0.7462, 0.8530 and 0.6734 mV from the bench (3.0 %, 2.0 % and 3.3 % below it). It gives a pedestal per side of 8.48 mV at tt_27 against 8.58 mV from the bench (1.1 % below). The untrimmed spread of the eight samples is 0.1145 mV rms from the bench (the root mean square of the untrimmed column of section 4) against 0.106 mV rms by hand from the kit's mismatch coefficients with each switch's fingers drawn as one instance. The own test `pedestal_hand_corners` compares the hand trim unit and pedestal per side with the bench within 25 % at the three corners.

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

The run of section 3 plants two faults on the schematic items. `bootcap_tenth` (the bootstrap capacitor at a tenth) fails `spec:ron_max/schematic`, and `trim_lsb_double` (the LSB dummy of the positive side at twice its width) fails `spec:residue_span/schematic`. The own test `pedestal_disconnected_trim` runs the pedestal bench with the negative side's dummies held at VSS and gets a trim_range of 0.0003 mV, which fails the own row. The faults `gate_open`, `ring_gap` and `centroid_swap` are planted in the layout, which is not drawn yet.

## 8. Run time

The sampler's sign-off on its schematic took 9 min 18 s on two cores in the run of section 3 (spec 464 s, faults 94 s). `doc/budget.md` gives the seconds per clock period and the projection to the extracted netlist.

## 9. Open items

The layout, its DRC and LVS, the extraction and every row on the extracted netlist are open. The hand comparisons of `hand/hold_check.tcl` wait for the extracted netlist. The noise, supply current, stress, feedthrough and jitter benches are not built. The symbol, LEF, behavioural model and datasheet views do not exist. Each of these is a row of `signoff/pending`.
