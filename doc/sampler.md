# sampler: differential bottom-plate track-and-hold with 4-bit pedestal trim

## 1. Description

The sampler is a differential bottom-plate track-and-hold for a 10-bit converter at 50 MS/s. Each side samples its input onto a hold capacitor of eight MiM units of 8.35 x 8.35 um through a constant-VGS bootstrapped switch (`bootswitch`). The bottom plate of each hold capacitor is the held output, and a bottom-plate switch of 12 fingers of 1.5 um ties it to VCM in track. In hold the reset switches (2 fingers of 1.5 um) tie both top plates to VCM, so that each held output stands at VCM - a (Vin - VCM) plus its pedestal. A clock generator of static gates makes the track phase, the advanced bottom-plate phase and the hold phase from CLK. The bottom-plate switches open first, the bootstrapped switches next and the reset switches last. The held output settles only after the reset switches close, late in the hold phase, so it is read at the end of hold.

The switches to VCM have their source and body on VCM, so a gate at VDD would leave them VDD - VCM of drive, 0.72 V at VDD = 1.62 V, which at -40 C barely exceeds their threshold. Their gates are therefore driven by two bootstrapped gate drives (`vcmboost`), one for both bottom-plate switches (BOTTOMG, from the bottom-plate phase) and one for both reset switches (HOLDG, from the hold phase). Each drive holds a 15 x 13 um MiM capacitor, charged to VDD while its phase is low. While its phase is high, the capacitor's bottom plate is lifted to VCM and its top plate is joined to the gates, which then stand near VCM + 0.8 VDD. The drive follows the Abo and Gray topology of the bootstrapped switch with the input tied to VCM. Its charger is a PMOS whose gate is the boosted gate and whose n-well is the capacitor's top plate, and the bottom plate is held at VSS until the top plate has joined the gates. Because the bottom-plate switches open a few gate delays after the bottom-plate phase falls, the trim takes the track phase, which falls later.

Each side carries a 4-bit trim of dummy switches of 8, 4, 2 and 1 units of 0.86 um at L = 0.15 um on its held node, drain and source both on that node and body at VSS. A set bit passes the track phase to its dummy's gate, so that the dummy's gate falls after the bottom-plate switch is off and its channel charge lands on the held node. A cleared bit holds the gate at VSS. A signed trim code c sets TRIMN to c for c > 0 and TRIMP to -c for c < 0.

The schematics are `cells/sampler.spice` and `cells/vcmboost.spice`. The layout (`layout/cells/sampler.tcl`) covers 16209 um2 and is symmetric about its vertical axis except for the two gate drives. Both sides share one 6 x 6 common-centroid MiM array, in which the P and N units alternate in the inner 4 x 4 and a ring of dummy units on VSS surrounds them, all inside a p-tap guard ring on VSS. Each bootstrapped switch is built from its own generator, placed once a side (the N side mirrored) and sits in its own n-well guard ring. The bottom-plate and reset switches share one p-well island on the axis with their body on VCM. The trims are mirrored, and the clock generator sits on the axis. The two gate drives (`layout/cells/vcmboost.tcl`, 44.39 x 19.92 um each) sit under the gate row in their own n-well guard rings, the bottom plate's on the left of the axis and the reset's mirrored on the right, and their outputs rise on metal 4 to the gate lines of the switches. The main switch gate of each side is joined to its bootstrap node by a strap drawn in the sampler, so that a fault can cut one side alone.

## 2. Pins

The cell has the pins below.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.8 V |
| VSS | supply | ground and substrate |
| CLK | input | high in track, low in hold, 50 MHz |
| INP, INN | analog | differential input around VCM, 1.0 Vpp differential at full scale |
| VCM | analog | 0.9 V, common mode of the inputs and of the held outputs |
| OUTP, OUTN | analog | held outputs, the bottom plates of the hold capacitors, each loaded by 50 fF |
| TRIMP3 to TRIMP0 | static input | trim word of the positive side, MSB first |
| TRIMN3 to TRIMN0 | static input | trim word of the negative side, MSB first |

The top cell also labels the top plates TOPP and TOPN, the boosted gates of the switches to VCM BOTTOMG and HOLDG, and the main switch gate and both bootstrap capacitor plates of each side as XBOOTP_GATE, XBOOTP_CTOP, XBOOTP_CBOTTOM and the same with XBOOTN. Magic accepts no '/' in a label, and signoff joins the schematic's hierarchical names with '_' where LVS matches, so a bench that probes `v(xdut.xbootp.gate)` reads the same net on the schematic, on the extracted layout and under a layout fault.

## 3. Characteristics

The figures below were made by `signoff run signoff/sampler.toml -j 8` at commit 0f4549c on the extracted layout, with capacitance only (section 8 gives the reason). Ron is read on the positive side by `benches/ron_sampler.sp` with the post `benches/ron.tcl`. The same bench reads the bottom-plate switch's Ron, regressed on the switch's own current (the VCM source's, which in track carries only that switch's current with the negative input at VCM). SFDR is the lowest of the three FFT runs at signed codes -15, 0 and +15 (`benches/fft.sp` with `benches/fft.tcl`, 1.0 Vpp differential at 31/64 fs, 64 samples each read at the end of its hold phase). The trim figures come from the pedestal bench (`benches/pedestal.sp` with `benches/pedestal.tcl`). Every figure is for 50 fF on each held output.

| Corner | Ron max (ohm) | Bottom-plate Ron (ohm) | SFDR at -15 / 0 / +15 (dB) | SFDR (dB) | Trim unit (mV) | residue_span (mV) | trim_range (mV) |
|---|---|---|---|---|---|---|---|
| tt_27 | 66.30 | 58.4 | 89.55 / 90.25 / 90.77 | 89.55 | 0.8058 | 0.4077 | 12.0844 |
| ss_125 (res high, cap low) | 100.95 | 89.1 | 84.54 / 86.33 / 84.52 | 84.52 | 0.9068 | 0.4587 | 13.5990 |
| ff_m40 (res low, cap high) | 45.61 | 40.0 | 94.56 / 95.55 / 93.55 | 93.55 | 0.7339 | 0.3715 | 11.0067 |

The limits are 200 ohm for Ron, at least 62 dB of SFDR, at most 0.5 mV of residue_span and the project's own bound of at least 7.5 mV of trim_range. Every row is met at the three corners, with the least margin in residue_span at ss_125. The FFT deck sets reltol 1e-4, ten times looser than the pedestal deck, and at tt_27 it gave 89.12 dB where reltol 1e-5 gave 95.06 dB on the same extracted netlist (section 9), so the SFDR figures carry a numerical spur floor near -90 dBc. The area row, a stretch row of at most 20000 um2, is met with 16209 um2.

### 3.1 Crossings

`signoff/sampler_crossings.toml` adds the crossings that the specification's ranges allow to the sign-off corners, for runs by hand: ss_m40, sf_125 with the capacitor low, and ff_125, tt_m40 and ss_m40 (res high, cap low) at VDD = 1.62 V. The table below gives the FFT bench on the extracted sampler there (`signoff sim signoff/sampler_crossings.toml fft --corner tt_m40_1v62,ss_m40_1v62,ff_125_1v62,ss_m40,sf_125 -j 3` at commit 0f4549c). The gain is the fundamental of the held differential output at code zero over the 0.5 V amplitude of the differential input.

| Crossing | SFDR at -15 / 0 / +15 (dB) | SFDR (dB) | Gain |
|---|---|---|---|
| tt_m40, VDD = 1.62 V | 91.11 / 88.81 / 91.70 | 88.81 | 0.876 |
| ss_m40, VDD = 1.62 V (res high, cap low) | 83.19 / 88.84 / 83.62 | 83.19 | 0.858 |
| ff_125, VDD = 1.62 V | 84.88 / 87.24 / 84.46 | 84.46 | 0.877 |
| ss_m40 | 85.53 / 86.44 / 90.43 | 85.53 | 0.874 |
| sf_125 (res high, cap low) | 85.50 / 85.13 / 85.91 | 85.13 | 0.863 |

Every crossing meets the 62 dB row, the lowest being ss_m40 at 1.62 V. With the gates of the switches to VCM at VDD the same bench gave 14.81 dB at tt_m40 and 23.39 dB at ss_m40 at 1.62 V (commit fb16500, before the gate drives).

### 3.2 Gate drive of the switches to VCM

The Ron bench prints the boosted gate of the bottom-plate switches over VCM in track (`vgs_bottom`), 1.403, 1.364 and 1.436 V at tt_27, ss_125 and ff_m40 in the run of section 3. The hand analysis gives 1.516 V at VDD = 1.8 V and 1.355 V at 1.62 V from the charge relation VGS = (Cb VDD - Cg VCM)/(Cb + Cg), with Cb = 400.6 fF and Cg = 47.0 fF. The own test `hand_vcm_against_bench` compares the loss VDD - VGS with the schematic bench within 25 % (hand 0.284 V), while the extracted layout loses 0.397 V at tt_27, which points to a gate node larger than the hand's Cg with its 10 fF allowance.

`signoff sim signoff/vcmboost.toml stress -j 3` runs the stress bench of the gate drive (`benches/boost_stress.tcl`) on its own layout extracted with wire resistance, with the two bottom-plate switches as its load. The bench judges every terminal pair of every device, the forward bias of every MOS junction and the well junctions read from the layout, in a clocked run, in a run with VDD ramping from empty capacitors while the phase runs, and in a run whose phase starts after VDD. The table below gives its figures on the design of commit fba67da.

| Corner | Largest pair voltage (V) | Forward bias in the clocked run (V) | Forward bias with VDD ramping (V) |
|---|---|---|---|
| tt_27 | 1.9377 | 0.2663 | 0.7817 |
| ss_125 (res high, cap low) | 1.9496 | 0.2656 | 0.5117 |
| ff_m40 (res low, cap high) | 1.9266 | 0.2987 | 0.8179 |
| tt_m40, VDD = 1.62 V | 1.7692 | 0.3823 | 0.8231 |
| ss_m40, VDD = 1.62 V (res high, cap low) | 1.7850 | 0.4163 | 0.8984 |
| ff_125, VDD = 1.62 V | 1.7335 | 0.2395 | 0.4216 |

Every terminal pair stays below 1.98 V. The largest is the gate to body of the enable inverter's NMOS, whose input ENB is kicked above VDD at each edge of the phase. In the clocked run no junction is forward-biased by more than 0.42 V (the capacitor-to-gate PMOS's drain on its n-well), and no well junction is forward-biased. While VDD ramps, the bootstrap capacitor's top plate lags VDD, and the charger's p+ on VDD forward-biases its n-well on that plate by 0.51 to 0.90 V at five of the six corners, so the 0.5 V forward-bias limit of the stress row is not met at start-up (section 10).

## 4. Pedestal and trim calibration

The pedestal bench walks all 31 signed codes in one transient, one hold phase each, with the trim pins changed during track. The level of each code is the differential held output at the end of hold less its value at the end of track. The chosen code is the one whose level lies nearest zero. A short run at that code with `alterparam` and `reset`, which keeps the run's mismatch, prints `trimmed`. The table below gives, from the same run as section 3, the pedestal at code zero (`untrimmed`), the chosen code, the trimmed pedestal and each side's pedestal at code zero.

| Corner or sample | untrimmed (mV) | Chosen code | trimmed (mV) | residue_span (mV) | Positive side (mV) | Negative side (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 0.0006 | 0 | 0.0006 | 0.4077 | -12.0031 | -12.0026 |
| ss_125 | 0.0020 | 0 | 0.0020 | 0.4587 | -13.1859 | -13.1839 |
| ff_m40 | 0.0007 | 0 | 0.0007 | 0.3715 | -11.0252 | -11.0259 |
| tt_27 sample 1 | 0.0007 | 0 | 0.0008 | 0.4126 | -11.9484 | -11.9477 |
| tt_27 sample 2 | 0.0047 | 0 | 0.0049 | 0.4170 | -11.9477 | -11.9429 |
| tt_27 sample 3 | 0.0062 | 0 | 0.0063 | 0.4269 | -12.0682 | -12.0620 |
| tt_27 sample 4 | 0.0062 | 0 | 0.0062 | 0.4188 | -11.9450 | -11.9388 |
| tt_27 sample 5 | 0.0023 | 0 | 0.0021 | 0.4196 | -12.0040 | -12.0017 |
| tt_27 sample 6 | 0.0087 | 0 | 0.0087 | 0.4252 | -12.0531 | -12.0619 |
| tt_27 sample 7 | 0.0064 | 0 | 0.0064 | 0.4174 | -12.0006 | -11.9942 |
| tt_27 sample 8 | 0.0021 | 0 | 0.0022 | 0.4160 | -12.0434 | -12.0413 |

The trimmed pedestal is at most 0.0087 mV over the eight samples (sample 6) and 0.0020 mV over the corners, against the limit of 0.5 mV. Every corner and sample takes code zero, because the differential pedestal at code zero is already far smaller than half a trim unit. The extraction draws each finger as a device of its own, so its mismatch averages over the fingers, and the untrimmed spread of the eight samples is 0.0053 mV rms. The hand analysis gives 0.041 mV rms with independent fingers at the bootstrapped gate. The cause of the factor of eight was not investigated.

The deck sets reltol 1e-5 and vntol 1e-7. `tclsh hand/pedestal_check.tcl tolerance` ran sample 8 at tt_27 on the schematic with both tolerances ten times tighter, and `trimmed` moved from 0.2385 to 0.2374 mV, by 0.0011 mV against the 0.05 mV allowed. That run was made before the merge with the stress-sized bootstrapped switch and was not repeated on the extracted layout.

## 5. Hand comparisons

The hand analysis (`make hand`, printed in the hand analysis of the sampler) takes the channel charge of each switch from an operating point, with the switches to VCM at their bootstrapped VGS. It gives a trim unit of 0.699 mV at tt_27, 0.805 mV at ss_125 with low capacitance and 0.629 mV at ff_m40 with high capacitance, 11 to 14 % below the extracted layout's units of section 3. It gives a pedestal per side of 14.39 mV at tt_27 against 12.00 mV on the extracted layout, 20 % above it. The own test `pedestal_hand_corners` compares the hand trim unit and pedestal per side with the schematic bench within 25 % at the three corners. The trim units agree, but the pedestal per side by hand is 15.26 mV against the schematic's 11.87 mV at tt_27 (+28.5 %), because with the bootstrapped gate part of the bottom-plate switch's charge returns to VCM, and the case is a listed miss. The own test `hand_vcm_against_bench` compares the hand loss VDD - VGS of the bottom-plate switches' gate and their Ron with the schematic Ron bench at tt_27 within 25 %.

## 6. Held node capacitance

The project's own row `held_mismatch` holds the parasitic capacitance of the two held nodes within 1 % of each other (the difference over the mean), because a difference between the sides turns into a differential gain error and moves the pedestal of one side against the other. The command bench `benches/held_caps.tcl` measures it at every corner. It biases the sampler as in hold (CLK low, the inputs, VCM and both held nodes at 0.9 V, every trim bit cleared) with a source on each held node and on each top plate, and runs an AC analysis at 1 MHz with every port at AC ground. The held node of each side is driven in turn. The current of its source gives the whole capacitance of the node, and the current of the top plate's source gives the capacitance between the plates. Their difference is the held node's extra capacitance (`held_p`, `held_n`), which holds the bottom plate's parasitic, the wiring, and the junction and overlap capacitance of the bottom-plate switch and the trim dummies. The bench also prints the capacitance between the plates (`plates_p`, `plates_n`) and the sum of the extraction capacitors from each held net to other nets (`wire_p`, `wire_n`). It fails when the netlist is empty, when a line cannot be read, or when a held node, its top plate or the MiM capacitor between them is missing.

The figures below were made by `signoff sim signoff/sampler.toml held_caps --schematic` on the schematic item, and `signoff sim signoff/sampler_crossings.toml held_caps --schematic --corner tt_27,ss_125,ff_m40` at commit 0f4549c, with the gate drives, gave the same figures. The schematic has no wiring and no plate parasitic, so both sides are equal and the row is met with 0 %.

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

The sign-off of section 3 (`signoff run signoff/sampler.toml -j 8` at commit 0f4549c) measured `held_mismatch` at 0.5335, 0.5141 and 0.5547 % at tt_27, ss_125 and ff_m40, with `held_p` of 96.99, 100.64 and 93.27 fF.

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

The run of section 3 plants five faults, each a patch under `tests/faults/` whose build remakes the sampler's GDS, and catches all five (faults 5 of 5, 542 s). Under `bootcap_tenth` the positive side's Ron is 7077 to 49963 ohm over the corners, and under `trim_lsb_double` residue_span is 0.7074 to 0.8715 mV.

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

Wire resistance adds 43 to 44 ohm to the main switch's path, so the row of 200 ohm is met with 55 ohm of margin at ss_125. The bottom-plate Ron of this table was regressed on the whole input current, and the runs were made with the gates of the switches to VCM at VDD, before the gate drives of section 1. Neither run with wire resistance was repeated on the present layout.

`signoff sim signoff/sampler_rc.toml pedestal --corner tt_27,ss_125 -j 2 --samples 0` at commit bb4e2c4, with the bench's time-out raised to 90 minutes in that configuration, gave the figures below in 43 min on two cores. Both runs were made on the layout before the held-node wiring of section 6.1, and ff_m40 and the mismatch samples were not run.

| Corner | untrimmed (mV) | Chosen code | trimmed (mV) | residue_span (mV) | trim_range (mV) | Trim unit (mV) |
|---|---|---|---|---|---|---|
| tt_27 | 0.0218 | 0 | 0.0212 | 0.3882 | 11.541 | 0.7695 |
| ss_125 | 0.0240 | 0 | 0.0240 | 0.4353 | 12.949 | 0.8633 |

With wire resistance the trim figures move by less than 0.5 % from those with capacitance only on the same layout (`signoff run signoff/sampler.toml -j 2` at commit 89d5f3a), and the systematic pedestal falls from about 0.03 to about 0.02 mV. The FFT bench with wire resistance would take about 2.6 hours a corner and was not run.

## 9. Run time

The sampler's sign-off of section 3 took 19 min 6 s on eight cores (77 CPU minutes, spec 604 s, faults 542 s). With the gate drives the extracted sampler simulates about 1.45 times slower a clock period in the FFT bench and 1.3 times slower in the Ron bench than the layout of commit fb16500, measured side by side. The FFT deck's tolerance of reltol 1e-4 takes 0.61 of the time of reltol 1e-5 (531 s against 864 s for the three codes at tt_27, both on a working copy of branch i19-boost with the gate drives). `doc/budget.md` gives the seconds per clock period and the CI time.

## 10. Open items

The noise, supply current, stress, feedthrough and jitter benches are not built. The stress row fails on the extracted sampler: in clocked operation the outputs of the hold-delay inverters are kicked below VSS, and the PMOS that they drive see more than 1.98 V from gate to body at tt_27, ss_125 and ff_m40. The gate drives of the switches to VCM keep every terminal pair below 1.98 V in their own stress bench, but while VDD ramps their charger forward-biases its n-well by up to 0.90 V (section 3.2), which the stress row's 0.5 V limit does not allow, and their stress inside the sampler is not judged, because the sampler's stress bench is not built. The held nodes carry about 1.5 times the extra capacitance that the hand analysis gives from the drawn plate and wiring, and at the drawn 8.35 um unit the hand noise at ss_125 is about 110.7 uV against the 110 uV row (section 6.2). With the bootstrapped gates the hand pedestal per side lies about 29 % above the schematic bench (listed miss `pedestal_hand_corners`). The FFT bench was not run with wire resistance, and the runs with wire resistance of section 8 were made before the gate drives. The symbol, LEF and behavioural model views do not exist. Each of these that the specification names is a row of `signoff/pending`.
