# bootswitch: constant-VGS bootstrapped sampling switch

## 1. Description

The bootstrapped switch samples one input of the track-and-hold onto its load. While CLK is high (track), the main NMOS switch conducts with its gate lifted above the input by the voltage stored on the bootstrap capacitor, so that its on-resistance stays nearly constant over the input range. While CLK is low (hold), the gate is held at VSS and the bootstrap capacitor is recharged to VDD from a clock booster.

The cell follows the Abo and Gray topology. A phase chain of static gates makes the booster, enable, pull-up and discharge phases from CLK. Two 5 x 5 um MiM capacitors with a cross-coupled NMOS pair drive the charging device of the bootstrap capacitor (12.1 x 12.1 um MiM) to 2 VDD. The capacitor-to-gate PMOS, whose n-well sits on the top plate, joins the capacitor to the gate in track. The input device joins the bottom plate to the input. The gate is discharged through a protection device and a discharge device. The main switch is 10 fingers of 1.5 um at L = 0.15 um, in its own p-well with its body on the input. Each device whose body is not VSS or VDD sits in a p-well of its own in one deep n-well tied to VDD. The layout is 46.10 x 20.53 um (946 um2) inside an n-well guard ring on VDD.

## 2. Pins

The cell has the pins below. GATE, CTOP and CBOTTOM are labelled on metal for probing only.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.8 V, also the deep n-well and the guard ring |
| VSS | supply | ground and substrate |
| CLK | input | high in track, low in hold |
| IN | analog | input, 0.65 to 1.15 V on one side of the differential range |
| OUT | analog | sampled output, to the bottom-plate side of the hold capacitor |
| GATE | internal | main switch gate, VIN + VGS in track |
| CTOP | internal | bootstrap capacitor top plate |
| CBOTTOM | internal | bootstrap capacitor bottom plate |

## 3. Timing

At the start of track the pull-down of the bottom plate stays on until the enable has turned the capacitor-to-gate PMOS on, and only then does the input device lift the bottom plate to the input. At the start of hold the bottom plate is pulled to VSS first, then the booster recharges the top plate, the enable turns the PMOS off, and the discharge device pulls the gate to VSS through the protection device. The phase margins of the chain are held by the rows `logic_pd_before_phh`, `logic_pu_after_en` and `logic_pu_before_phh` of the primitive test cell `logic_test`.

## 4. Characteristics

The figures below are from the Ron bench (`benches/ron.sp` with `benches/ron.tcl`) on the RC-extracted layout with a 1 pF load. They were made by `signoff sim signoff/bootswitch_crossings.toml ron --corner CORNER` at commit 7b5a586. The first three corners are those of the sign-off run, and the last three are the crossing corners. Ron is the largest over the tone periods of an input ramp from 1.13 V to 0.67 V under a 20 mV tone at 100 MHz. VGS at 0.65 V and 1.15 V is read at the end of track in a settled clocked period. `qin` is the charge drawn from the input in one settled clocked period at 0.65 V and at 1.15 V.

| Corner | Ron max (ohm) | VGS at 0.65 V (V) | VGS at 1.15 V (V) | Smallest VGS on the ramp (V) | qin at 0.65 V (pC) | qin at 1.15 V (pC) |
|---|---|---|---|---|---|---|
| tt_27 | 92.2 | 1.495 | 1.427 | 1.430 | 0.602 | 0.726 |
| ss_125 (res high, cap low) | 129.0 | 1.461 | 1.386 | 1.388 | 0.543 | 0.668 |
| ff_m40 (res low, cap high) | 70.4 | 1.524 | 1.463 | 1.465 | 0.638 | 0.762 |
| ss_m40 | 86.1 | 1.501 | 1.431 | 1.434 | 0.679 | 0.787 |
| ff_125, VDD = 1.62 V | 114.9 | 1.334 | 1.269 | 1.271 | 0.505 | 0.621 |
| sf_125 (res high, cap low) | 108.9 | 1.458 | 1.387 | 1.389 | 0.547 | 0.692 |

The specification limits Ron to 200 ohm, which every corner meets. The crossing corners add no Ron miss.

Ron and the smallest VGS against the input are given below for the three sign-off corners, every third tone period of the same runs. Ron rises by about 3 % from the bottom to the top of the range.

| Input (V) | Ron tt_27 (ohm) | VGS tt_27 (V) | Ron ss_125 (ohm) | VGS ss_125 (V) | Ron ff_m40 (ohm) | VGS ff_m40 (V) |
|---|---|---|---|---|---|---|
| 1.096 | 92.2 | 1.430 | 129.0 | 1.388 | 70.3 | 1.465 |
| 1.026 | 91.8 | 1.435 | 128.3 | 1.394 | 70.1 | 1.470 |
| 0.958 | 91.5 | 1.440 | 127.7 | 1.400 | 69.9 | 1.474 |
| 0.889 | 91.1 | 1.445 | 127.1 | 1.405 | 69.8 | 1.479 |
| 0.820 | 90.7 | 1.451 | 126.4 | 1.411 | 69.6 | 1.484 |
| 0.751 | 90.4 | 1.456 | 125.8 | 1.417 | 69.4 | 1.488 |
| 0.682 | 90.1 | 1.461 | 125.2 | 1.423 | 69.2 | 1.493 |

Note that `qin` holds two parts. About 0.2 to 0.35 pC lifts the bootstrap capacitor's bottom plate from VSS to the input in each track phase. The rest flows at the start of hold, while the input device still conducts and the pull-down has already closed. The extracted phase chain is slower than the schematic, and the hold-phase inverter (XN6) was narrowed for the start-up stress, so this second part is larger than in the schematic (0.27 to 0.39 pC in all). The input driver of the sampler must supply it.

## 5. Hand analysis

The gate node (GATE and CTOP joined in track) holds the charge that the bootstrap capacitor Cb brought from hold, so that VGS = (Cb VDD - Cfix Vin)/(Cb + Cpar). The script `hand/boot_check.tcl` reads Cb, Cpar and Cfix from the extracted netlist by AC analyses at 10 MHz with the gate node held at its track bias. Cpar is everything on the gate node besides Cb, and Cfix is the part tied to nodes that do not follow the input. The main switch's body is on the input, so in hold its gate sits in accumulation below the input, and the charge of that hold capacitance must be brought up by Vin in track. It is read at the hold bias and added to Cfix. VGS is the fixed point of the relation with the capacitances read at that VGS.

The table below gives the comparison with the Ron bench at tt_27, made by `tclsh hand/boot_check.tcl tt 27` at commit 7b5a586 (the same run as case `boot_hand_tt` of `tclsh tests/run.tcl boot`) on the extracted layout. Because the parasitics take only a fifth off VDD, the loss VDD - VGS is compared rather than VGS itself. Ron is compared at the first and last tone periods of the ramp, with the main switch's Ron from an operating point with its gate held at the hand VGS.

| Figure | Hand | Bench | Difference |
|---|---|---|---|
| Cb, Cpar, Cfix at 0.65 V | 325.2, 57.4, 50.5 fF (19.9 fF from hold) | | |
| Cb, Cpar, Cfix at 1.15 V | 325.1, 56.1, 53.7 fF (24.4 fF from hold) | | |
| Loss VDD - VGS at 0.65 V | 0.356 V | 0.305 V | +16.8 % |
| Loss VDD - VGS at 1.15 V | 0.427 V | 0.373 V | +14.6 % |
| Ron at 1.096 V | 95.9 ohm | 92.2 ohm | +4.1 % |
| Ron at 0.682 V | 91.5 ohm | 90.1 ohm | +1.5 % |

Both limits of the comparison are 25 %. The sizing of the hand analysis in `doc/hand-analysis.md` allowed 10 fF for Cfix and aimed at VGS of at least 0.9 VDD. The extracted Cfix is about five times that allowance, so VGS is 1.39 to 1.52 V at the sign-off corners against the aim of 1.62 V. The Ron row is met with 35 % margin at ss_125, so the bootstrap capacitor was not enlarged.

The hand analysis also gives two figures that the device stress bench compares. The first-edge split of the booster nodes is 1.668 V at tt_27. The protection device's peak drain-source voltage is 1.297 V, with the discharge node lifted in subthreshold through a track phase to 1.477 V. On the schematic the stress bench measures 1.638 V (+1.9 %) and 1.315 V (-1.3 %), from case `stress_hand_split_tt` and `stress_hand_protection_tt` of `tclsh tests/run.tcl` at commit ef9516c. On the extracted layout at tt_27 it measures 1.379 V and 1.042 V in the sign-off run at the same commit, and the hand figures lie 21 % and 24 % above them.

## 6. Planted fault

The fault `bootcap_tenth` (`tests/faults/bootcap_tenth.patch`) shrinks the bootstrap capacitor to 3.83 x 3.83 um, a tenth of its area, in the layout and the schematic. Under it the sign-off run `signoff run signoff/bootswitch.toml -j 2` at commit b9cb2d6, before the stress sizes, measured the figures below, so `spec:ron_max` fails at every corner.

| Corner | Ron max (ohm) | VGS at 1.15 V (V) |
|---|---|---|
| tt_27 | 20111 | 0.515 |
| ss_125 | 8128 | 0.563 |
| ff_m40 | 80459 | 0.422 |

The hand relation does not hold for this fault. With the capacitances read from the patched extracted netlist, it gives VGS = 0.226 V at 1.15 V and tt_27 against the bench's 0.515 V (case `boot_fault_tenth_vgs` of `tclsh tests/run.tcl boot`), a difference of -56 % where 10 % was required. With the stress sizes of the booster (commit 7b5a586) the same case gives 0.085 V against 0.482 V, -82 %. Near threshold the main switch's gate charge is far from linear in its voltage, and the hold accumulation is counted over the whole input level. The case is kept in `tests/misses`.

The same fault under the stress sizes of the phase chain and booster (commit 7b5a586) gave Ron from 10.6 to 149 kohm over the three corners in `signoff run signoff/bootswitch.toml -j 2`.

## 7. Device stress

The stress bench (`benches/stress.tcl`) reads the extracted netlist, lists every kit MOS and MiM instance with its terminals, and runs three transients. The first runs two periods at 1.15 V, two at 0.65 V and then a full-scale sine at 24 MHz, with the output loaded as in the sampler (1 pF tied to VCM in hold). The second ramps VDD over 100 ns with CLK following it from empty capacitors. The third starts CLK 20 ns after VDD is up. In both start-up runs the input and VCM are applied only after VDD is up. Every time point from t = 0 is judged. The well junctions are read from the layout by the bench's own Magic step (`benches/stress_wells.tcl`).

The figures below were made by `signoff run signoff/bootswitch.toml -j 2` (sign-off corners) and by `signoff sim signoff/bootswitch_crossings.toml stress --corner CORNER` (crossing corners), both at commit ef9516c. The limits are 1.98 V across any terminal pair and 0.5 V of forward bias at any junction.

| Corner | vpair_max (V) | Where | forward_max (V) | Where |
|---|---|---|---|---|
| tt_27 | 1.9389 | HOLDD NOR CKD device XP5B, gate to body (CKD below VSS), 140.4 ns into the late-clock run | 0.5993 | charging device XM3, body to drain (CTOP), 53.7 ns into the supply ramp |
| ss_125 | 1.9256 | HOLDD NOR CKD device XP5B, gate to body, 140.5 ns into the late-clock run | 0.5257 | precharge device XQ3, body to source (CTOP), 121.2 ns into the late-clock run |
| ff_m40 | 1.9410 | HOLDD NOR CKD device XP5B, gate to body, 140.4 ns into the late-clock run | 0.6144 | charging device XM3, body to drain (CTOP), 54.6 ns into the supply ramp |
| ss_m40 | 1.9512 | CKD pull-down XN4, gate to body (CKD1 above VDD), 120.3 ns into the late-clock run | 0.6441 | charging device XM3, body to drain (CTOP), 59.2 ns into the supply ramp |
| ff_125, VDD = 1.62 V | 1.7395 | HOLDD NOR CKD device XP5B, gate to body, 140.4 ns into the late-clock run | 0.5063 | charging device XM3, body to drain (CTOP), 52.8 ns into the supply ramp |
| sf_125 (res high, cap low) | 1.9301 | HOLDD NOR CKD device XP5B, gate to body, 140.4 ns into the late-clock run | 0.4706 | charging device XM3, body to drain (CTOP), 52.5 ns into the supply ramp |

No well junction is forward-biased at any corner. The booster first-edge split is 1.379, 1.370 and 1.392 V and the protection device's peak drain-source voltage is 1.042, 0.967 and 1.095 V at tt_27, ss_125 and ff_m40. The same run gave Ron of 92.2, 129.0 and 70.3 ohm at these corners, so the change of section 7.1 leaves the figures of section 4 as they were.

### 7.1 Terminal pairs

Up to commit 7b5a586 the pair figure was set by the middle node of the HOLDD NOR's PMOS stacks (1.9798 V at tt_27 and 2.0029 V at ff_m40 on the extracted layout). At the start of track CK rises first and turns the output-side devices (gate CK) off while the CKD devices still hold the middle node at VDD. When CKD rises a delay later, the CKD devices turn off with the node isolated, and their channel charge and gate overlap lift it above VDD while HOLDD is at VSS. On the schematic the node reached 2.07 V at tt_27 (`signoff sim signoff/bootswitch.toml stress --corner tt_27 --schematic` at commit 3935f4c).

The HOLDD gate is now a clamped NOR2. Its two stacks share one middle node (P5M), and a fifth PMOS finger (XP5C, 1.68 um) joins P5M to VDD with its gate on CKB, which is low while CK is high. CKB rises before CK falls at the start of hold, so XP5C is off before the output-side devices conduct, and the gate keeps its logic. In hold the pull-up is the two CKD fingers in series with the two CK fingers, as before. The layout generator draws the clamp finger at the left end of the PMOS strip, contacts the middle columns and joins them on li above the strip.

On the schematic the pair figure is now 1.9766, 1.9716 and 1.9855 V at tt_27, ss_125 and ff_m40 (`signoff sim signoff/bootswitch.toml stress --corner CORNER --schematic` at commit ef9516c). It is set by nodes of the chain that overshoot a rail at an edge, namely CKD below VSS as CKD1 falls, CKD1 above VDD, and END above VDD at ff_m40. These nodes carry their wiring capacitance on the extracted layout, where the largest pair is 1.9256 to 1.9410 V at the sign-off corners, so the pair limit is met there with at least 39 mV of margin. The phase margins of `logic_test` stay positive, at 69, 75 and 63 ps (PD before PHH), 380, 473 and 312 ps (PU after EN) and 620, 777 and 499 ps (PU before PHH) at tt_27, ss_125 and ff_m40 (`signoff sim signoff/primitives.toml logic_phase` at commit ef9516c).

### 7.2 Start-up forward bias

The bench still fails on forward bias, which is set at start-up. While VDD is below about 0.9 V the phase chain does not switch, the bootstrap capacitor's bottom plate floats up with its top plate, and the precharge device holds the top plate about 0.4 V below VDD. Once the chain starts, the pull-down drops the bottom plate to VSS and the top plate follows it down, so the n+ of CTOP in the VDD p-well of the charging and precharge devices is forward-biased.

The bench reports only the worst junction. The waveforms of the sign-off run at commit ef9516c, read junction by junction, show that four nodes pass 0.5 V in the supply ramp, as the table below gives. CBOTTOM is the p-well of the input device, whose source IN is still at 0 V while the plate floats. N1 and N2 are precharged only to VDD - VTH and are dragged down when PHH and PHT first fall.

| Node and junction | tt_27 (V) | ss_125 (V) | ff_m40 (V) | ss_m40 (V) |
|---|---|---|---|---|
| VDD p-well to CTOP (XM3, XQ3) | 0.599 | 0.526 | 0.614 | 0.644 |
| CBOTTOM p-well to IN (XM9) | 0.597 | 0.448 | 0.596 | 0.635 |
| VDD p-well to N1 (XQ1, XM1) | 0.551 | 0.499 | 0.579 | 0.619 |
| VDD p-well to N2 (XQ2, XM2) | 0.543 | 0.466 | 0.598 | 0.611 |

Three earlier attempts on the schematic changed sizes only. A cross-coupled device three times as wide with the NOR stack reordered took the first edge from 0.80 to 0.36 V but left 0.68 V in the supply ramp. Precharge devices four times as large (XQ1 and XQ2 8 fingers, XQ3 16) with a narrower hold-phase inverter gave 0.589 V at tt_27, which is the design drawn. A pull-down of one finger gave 0.549 V but dragged the bottom plate below VSS at the start of track (2.19 V across XM4), so it was rejected. A wider precharge device (XQ3 32 fingers) and a supply ramp of 1 us each moved the figure by less than 0.05 V.

A fourth attempt tried three changes of the circuit on the schematic at tt_27, none of which is drawn. Each was a patched copy of the schematic of commit 3935f4c (the first and third with an earlier form of the HOLDD clamp, which does not touch the start-up), run by `tclsh benches/stress.tcl -netlist COPY -header HEADER -dir DIR -wells schematic` with the model header that `signoff sim` writes for tt_27.

1. A second pull-down on CBOTTOM (1 or 3 fingers) with its gate on HOLDD or on PHH, which are high in hold and fall before EN at the start of track, left the figure at 0.590 V. While the chain is dead these nodes float at 0.6 to 0.85 VDD, so the device stays in subthreshold, and in the first live track phase they are low by design while the bottom plate floats with the top plate.
2. A PMOS from VDD to CTOP with its gate on GATE (1.25 um x 4, in the CTOP n-well) holds CTOP near VDD while GATE is low and is off in track. The bottom plate then floats higher, so the input device's p-well is forward-biased over IN by 0.631 V, and CTOP's own figure fell only to 0.568 V.
3. A start-up detector (an NMOS from VDD to a node S with its gate on N1, an inverter from S, and a pull-down on CBOTTOM from the inverter) left the figure at 0.590 V. While the chain is dead, N1 sits about 0.1 V below VDD and S follows it up in subthreshold to about 0.8 VDD, so the pull-down never turns on.

A fix must hold the bottom plate at VSS from about 0.5 V of VDD until the booster has run one hold phase, and must keep N1 and N2 from being dragged more than 0.5 V below VDD at the first edges of PHH and PHT. Section 7.3 gives such a change on the schematic.

### 7.3 Switched booster wells and a power-on latch

A fifth attempt changed the circuit on the schematic. It meets the forward bias limit there at every corner run, but it is not drawn, so the figures of the extracted layout above still hold.

The hand reasoning behind it is as follows. While VDD ramps, each diode-connected precharge device carries its capacitor's charging current (about 1 uA for C1 at 18 mV/ns) in subthreshold, so it leaves its node a threshold, less the forward body bias, below VDD. In a scratch run with PHH, PHT and CBOTTOM held at VSS by ideal switches until 50 ns (the bench's own decks with a copy of the schematic of commit 2fdf8b8, tt_27), N1 was 0.44 V below VDD at 37 ns, so the diode precharge alone leaves less than 0.06 V for the first edges of PHH and PHT. Any circuit that keeps the booster nodes' n+ in a p-well on VDD therefore stays close to the limit. The bottom plate is the second case. While the chain is dead, the charging current of the bootstrap capacitor (about 6 uA) finds no path to VSS but the pull-down XM12, whose gate PU sits at 0.2 to 0.5 VDD, so the bottom plate rises with the top plate to about 0.7 VDD over IN, which the bench holds at 0 V until VDD is up.

The change has three parts.

1. The devices with a terminal on N1 (XQ1, XM1), on N2 (XQ2, XM2) and on CTOP (XQ3, XM3) sit in a p-well of that node's own (N1W, N2W, CTOPW) in the deep n-well. Two NMOS of 0.42 um per well tie it to VDD while the node is a threshold above VDD (gate on the node) and to the node while the node is a threshold below VDD (gate on VDD). Between the two the well follows the node through the junction capacitance of its n+, so a node dragged below VDD no longer forward-biases its junction. The well never differs from the node by more than VDD, so no pair is added above the limit.
2. A latch of two skewed inverters (XR1 to XR4) with a MOS capacitor from its node POR to VDD (XR6, 8 x 2 um) and one from PORB to VSS (XR7, 2 x 2 um) makes POR follow VDD up from empty capacitors. POR holds the bottom plate at VSS through XM13 (8 fingers of 1 um). XR5 (1 um, gate PU) resets the latch in the first hold phase, after which XM12 holds the plate in hold as before. A reset from a booster node was tried first. A PMOS from N1 with its gate on VDD did not flip the latch and, once the latch is reset, would draw current from N1 to VDD in every hold phase (N1 lost 0.56 V over one hold phase at tt_27), so PU was used.
3. The top plate's precharge device XQ3 has 8 fingers instead of 16, which halves the current that lifts the bottom plate while the chain is dead. The top plate no longer needs to follow VDD closely, because its well follows it. With 2 fingers or none the top plate stays so low that 2.05 or 2.09 V appear between XM3's gate (N1) and its well at ss_m40 in the scratch runs described below, so 8 fingers were kept.

The schematic is that of commit 86cab2c. The bench rows below were made by `signoff sim signoff/bootswitch.toml stress --corner CORNER --schematic` (tt_27, ss_125, ff_m40) and `signoff sim signoff/bootswitch_crossings.toml stress --corner ss_m40 --schematic` at that commit.

| Corner | vpair_max (V) | forward_max (V) | Where |
|---|---|---|---|
| tt_27 | 1.9766 | 0.4058 | XM1, N1W over N1, 120.28 ns into the late-clock run |
| ss_125 | 1.9716 | 0.3751 | XM1, N1W over N1, 120.34 ns into the late-clock run |
| ff_m40 | 1.9885 | 0.3898 | XM1, N1W over N1, 120.24 ns into the late-clock run |
| ss_m40 | 2.0017 | 0.4013 | XM1, N1W over N1, 120.32 ns into the late-clock run |

On the schematic the pair figure at ff_m40 and ss_m40 is set by END above VDD at XN10 in the clocked run, as before the change (1.9855 and 1.9985 V at commit 2fdf8b8 by the same commands). These nodes carry their wiring capacitance on the extracted layout, which meets the pair limit with 39 mV of margin. The worst well junction is the p-well N1W, which rises 0.23 to 0.29 V above VDD when N1 is lifted in the clocked run.

The table below gives the forward bias of each start-up node from the waveforms of the same runs, read junction by junction over the supply ramp and the late-clock run. The first column repeats the schematic at commit 2fdf8b8 at tt_27 for comparison.

| Node and junction | tt_27 before (V) | tt_27 (V) | ss_125 (V) | ff_m40 (V) | ss_m40 (V) |
|---|---|---|---|---|---|
| Own p-well to N1 (XQ1, XM1) | 0.546 | 0.406 | 0.375 | 0.390 | 0.401 |
| Own p-well to N2 (XQ2, XM2) | 0.547 | 0.353 | 0.322 | 0.376 | 0.388 |
| Own p-well to CTOP (XQ3, XM3) | 0.590 | 0.309 | 0.290 | 0.326 | 0.351 |
| CBOTTOM p-well to IN (XM9) | 0.568 | 0.303 | 0.255 | 0.330 | 0.356 |

The change leaves the other figures of the schematic nearly as they were. Ron is 62.3, 94.2 and 43.4 ohm at tt_27, ss_125 and ff_m40 against 62.7, 95.0 and 43.6 ohm at commit 2fdf8b8 (`signoff sim signoff/bootswitch.toml ron --corner tt_27,ss_125,ff_m40 --schematic` at both commits). The hand comparisons of `tclsh tests/run.tcl stress` at commit 86cab2c give the booster first-edge split as 1.616 V against the hand 1.668 V (+3.2 %) and the protection device's peak drain-source voltage as 1.322 V against 1.297 V (-1.9 %), and the suite passes. The primitive test cell `logic_test` is not changed, so its phase margins were not run again. PU carries the added gate of XR5 (1 um beside XM12's 3 um).

Two scratch runs checked the margin. A copy of the bench with a supply ramp of 1 us gave 0.406 V at tt_27. The wells and the bottom plate will carry wiring capacitance to VDD on the layout, which pulls them toward VDD when their node falls. With ideal capacitors of 10 fF from CBOTTOM and 5 fF from each new well to VDD added to a copy of the schematic, the bench gave 0.436, 0.405, 0.445 and 0.439 V at tt_27, ss_125, ff_m40 and ss_m40. With the first sizes of the attempt (XQ3 16 fingers, XM13 4, XR6 2 um wide) and 10 fF on every well the bottom plate reached 0.510 V at tt_27, which is why those sizes were changed. Both were run with `tclsh benches/stress.tcl -netlist COPY -header HEADER -dir DIR -wells schematic` and the model header that `signoff sim` writes.

The change is not drawn. The layout needs three p-wells with their own taps in place of the booster's one, so the booster row widens by two n-well strips, six well switches, and the latch with XM13 (nine devices) outside the deep n-well, so the outline of the cell will change. The branch's last commit returns the schematic to the drawn circuit, so that the layout still passes LVS. The faulty netlists of the stress suite (`tests/cases/stress`) are copies of the drawn schematic and must be brought to the new one when it is drawn.

## 8. Open items

The device stress row is not met on the extracted layout, for the reasons of section 7, so the sign-off run ends `SIGNOFF OPEN` with that row pending. The change of section 7.3 meets it on the schematic but is not drawn yet. The whole sign-off run of the cell took 7 min 46 s on two cores at commit 78b912e (DRC, LVS and extraction 5 s, Ron bench 107 s, stress bench 290 s, planted fault 114 s), which is more than the 5 minutes aimed at. At commit ef9516c, on a machine shared with other runs, the benches took 532 s and the planted fault 231 s. `qin` has no limit yet and is larger than the 0.17 to 0.3 pC that the plan expects.
