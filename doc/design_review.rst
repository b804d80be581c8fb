Design review findings
======================

1. Findings
-----------

The design review of the sampler plan found eleven faults in its first reading (R1 to R11) and seventeen more in three later rounds (S1 to S17). S1 to S13 were found by reading the plan and its work items, and S14 to S17 by a schematic-level probe of the sampler with kit models, so the figures in those rows are the review's own. The plan was changed for every finding.

Each finding is given one of the three severities below.

.. list-table::
   :header-rows: 1

   * - Severity
     - Meaning
   * - high
     - The design itself is wrong, so the part fails in use or fails a row at some corner while the rows that exist pass.
   * - medium
     - A bench, check or list gives a wrong verdict, because it passes a wrong design or fails a correct one.
   * - low
     - The finding costs run time or budget only.

A finding is shown when its test or run exists in this repository and passes. Where the part that would show it is not built yet, the row names the pending row of ``signoff/pending`` that holds the part, and that row stays on the list until the part is built with the fix and its test. For S1 to S4 the rule for the part is also written into the reason of its pending row.

2. Findings and their tests
---------------------------

The table below lists every finding with its failing case, its fix and the test or run that shows the fix today. Figures from the hand analysis were made by ``make hand`` and are printed in the hand analysis of the sampler.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Shown by
   * - R1
     - medium
     - The noise bench read the noise of the stray node in track, about three times the row on a correct design.
     - The figure is the noise frozen on each held node, v(OUT) - a v(TOP), integrated from 1 mHz to 1 THz with both sides added in power. The post script fails when the first or last decade holds more than 1 % of the total, and the bench prints the main switch VGS.
     - ``hand_ktc_against_noise`` and ``hand_ktc_band_short`` show the method and its band rule on an RC. The sampler's noise bench is not built yet (``eupsamplecells:bench:noise``).
   * - R2
     - high
     - At the cap-low corner a drawn 1.0 pF is about 16 % low and gives about 115 uV at ss_125.
     - The hold capacitor is sized from the cap-low area and perimeter values.
     - ``make hand`` sizes 8 units of 8.35 um a side from the cap-low values, with 109.9 uV input-referred at ss_125 cap low, and ``hand_kit_values`` tests the cap-low values read from the kit. The noise row is not met yet (``sampler:spec:noise``).
   * - R3
     - medium
     - With an untrimmed pedestal of about 0.04 mV every sample takes code zero, so a doubled LSB dummy changes nothing that a row sees.
     - The pedestal bench steps all 31 signed codes and prints ``residue_span``, the unit lies between 0.5 and 1.0 mV at every corner, and the hand pedestal includes body effect and the overlap term.
     - ``make hand`` prints the trim unit at every corner (0.651 to 0.836 mV), and ``hand_pedestal_terms``, ``hand_trim_orders`` and ``hand_trim_outside`` test its procedures. ``signoff run signoff/sampler.toml -j 2`` measures ``residue_span`` at 0.338 to 0.428 mV on the schematic, and its fault ``trim_lsb_double`` is caught by ``spec:residue_span/schematic`` (0.673 to 0.853 mV). At commit 89d5f3a the same run on the extracted layout measures ``residue_span`` at 0.355 to 0.434 mV and catches ``trim_lsb_double``, drawn in layout and schematic, with ``spec:residue_span``. Over the eight mismatch samples at tt_27 of that run every sample takes code zero, and the untrimmed differential pedestal has 0.115 mV rms against 0.106 mV rms by hand from the kit's mismatch coefficients, with each switch's fingers drawn as one instance.
   * - R4
     - medium
     - The default reltol of 1e-3 allows about 0.9 mV on a 0.9 V node, more than the 0.5 mV row.
     - The pedestal deck sets reltol 1e-5 and vntol 1e-7.
     - ``benches/pedestal.sp`` sets reltol 1e-5 and vntol 1e-7. ``tclsh hand/pedestal_check.tcl tolerance`` ran mismatch sample 8 at tt_27 with both tolerances and ten times tighter, and ``trimmed`` moved from 0.2385 to 0.2374 mV (by 0.0011 mV, against the 0.05 mV allowed). ``pedestal_tolerance_limit`` tests the comparison.
   * - R5
     - medium
     - Swapping two neighbouring units moves each centroid by about 1/n of a pitch, inside a half-pitch limit.
     - The check reads the unit map back from the layout, requires point symmetry and holds each centroid within 1/(4n) of a pitch.
     - ``centroid_adjacent_swap``, ``centroid_far_swap``, ``centroid_missing_dummy``, ``centroid_map_missing``, ``centroid_map_truncated``, ``centroid_map_empty``, ``centroid_limit``, ``centroid_layout_swap`` and ``centroid_clean``, ``make check-centroid``, and the ``centroid_swap`` fault in ``signoff run signoff/primitives.toml``. The sampler's own fault is not caught yet (``sampler:faults:centroid_swap``).
   * - R6
     - high
     - Mode changes and wells overstress the protection and booster devices, and Magic extracts no well diodes, so simulation shows neither.
     - A body and well table covers every device on a boosted node, and an edge order comes with a hand figure for the protection device's peak VDS.
     - Not built yet (``eupsamplecells:bench:stress``, ``bootswitch:spec:stress``).
   * - R7
     - medium
     - The stress bench would read extraction capacitors as devices and pass a netlist whose devices it missed.
     - Only kit MOS and MiM instances are listed, the bench fails when it finds none, and well junctions are read from the layout.
     - Not built yet (``eupsamplecells:bench:stress``).
   * - R8
     - medium
     - The Ron probe sat on an inner net, so under a layout patch the Ron run errors and ``bootcap_tenth`` is never caught.
     - The top plates, gates and bootstrap capacitor plates are labelled in the top cell, the sizing rule made for the fault is removed, and the fault's VGS is computed by hand.
     - ``make hand`` gives VGS 0.767 V at Vin = 1.15 V for one tenth of the 0.30 pF bootstrap capacitor, and ``hand_bootstrap_relation`` tests the relation. The bench run under the patch is not built yet (``bootswitch:faults:bootcap_tenth``, ``eupsamplecells:bench:ron``).
   * - R9
     - medium
     - At 300 K the hand analysis gave 213.5 pF for 16 bits against 206 pF in the notes.
     - The worked examples are recomputed at 290 K, the sampler is sized at 398.15 K, and both are printed.
     - ``hand_examples_all``, the eleven cases of one example each (``hand_example_cmin_8`` to ``hand_example_jitter_8``) and ``hand_examples_300k``.
   * - R10
     - low
     - A linear calibration walk takes 53 to 91 CPU-minutes for the pedestal alone.
     - The calibration is a signed successive-approximation search, tight tolerances are set in the pedestal deck only, a fault build remakes only the touched cell, and the budget document holds a run-count table.
     - ``.ci/run`` prints the time of every step and of the whole run. ``doc/budget.md`` holds the run-count table with the seconds per clock period of the sampler's schematic, and projects the extracted sampler from the bootstrapped switch until the first extracted sampler exists (``eupsamplecells:block:sampler``).
   * - R11
     - medium
     - With no locked pending list the first sampler landing fails on every unmet row, and the bootstrapped switch has no rows of its own.
     - The pending list and the bootstrapped switch's limits are locked, and the project's list only loses rows as they are met.
     - ``signoff lock`` in ``.ci/run``, which then prints ``signoff/pending``.
   * - S1
     - high
     - The input device's p-well on the input conducts from INP to VSS through the whole hold phase.
     - That p-well follows the bootstrap capacitor's bottom plate, and the stress bench fails on forward bias at every MOS source-body and drain-body junction.
     - Not built yet (``eupsamplecells:block:bootswitch``, ``eupsamplecells:bench:stress``).
   * - S2
     - high
     - A set trim dummy's charge follows the held voltage, which an FFT run at code zero never sees.
     - A set dummy is driven from the bottom-plate phase, and the ``fft`` bench runs at codes -15, 0 and +15 and prints the lowest SFDR.
     - ``cells/sampler.spice`` drives each set dummy's gate from the bottom-plate phase through a NAND and an inverter, so the gate falls after the bottom-plate switch is off and stays at VSS in hold. ``signoff run signoff/sampler.toml -j 2`` at commit 393f620 runs the FFT bench at codes -15, 0 and +15 on the schematic, and the lowest SFDR is 90.11 to 93.01 dB over the three corners. At commit 89d5f3a the run on the extracted layout gives 85.07 to 93.20 dB.
   * - S3
     - high
     - One side's trim can do nothing, or the range can fall below 7.5 mV at one corner, while ``residue_span`` and ``trimmed`` pass.
     - The pedestal bench prints ``trim_range``, signed so that a wrong direction is negative, and holds it to at least 7.5 mV at every corner.
     - ``signoff run signoff/sampler.toml -j 2`` holds the own row ``trim_range`` (at least 7.5 mV) on the schematic at 10.10 to 12.79 mV. The test ``pedestal_disconnected_trim`` runs the bench with the negative side's dummies held at VSS and gets 0.0003 mV, which fails the row, and ``pedestal_post_range_reversed`` and ``pedestal_post_range_dead_side`` test the sign and the dead side in the post script.
   * - S4
     - high
     - A behavioural model that holds +0.5 V for +0.5 V in passes a test made with the inputs at VCM.
     - Each held side of the model is VCM - a (Vin - VCM) plus pedestal and noise, sampled on CLK falling, and it is tested at both full-scale polarities.
     - Not built yet (``eupsamplecells:view:verilog_a``).
   * - S5
     - high
     - Switches to VCM with their body at VSS have 0.02 V of overdrive at tt_27 and none at ss_m40.
     - The VCM switches keep their body at their source, their Ron is printed at ss_m40 and at the low-supply crossing, a switch that misses gets a boosted gate, and the trim unit is sized from overlap charge.
     - ``make hand`` prints the Ron of the bottom-plate switch (12 fingers) and the reset switch (2 fingers), bodies at VCM, at every corner and at the crossings ss_m40, and ff_125, tt_m40 and ss_m40 at 1.62 V. With its gate at VDD the bottom-plate switch is 5555 ohm at ss_m40 at 1.62 V, so both pairs of switches to VCM have a bootstrapped gate drive (``vcmboost``), with which the track path stays at least 7.51 times below its bound over the corners and crossings. The FFT bench on the extracted sampler gives 83.19 to 88.81 dB at those crossings and 85.13 dB at sf_125 (``signoff sim signoff/sampler_crossings.toml fft`` at commit 0f4549c).
   * - S6
     - high
     - At the first clock edge with empty capacitors the booster nodes split by up to 2 VDD and forward-bias a p-well.
     - Precharge devices are added, the datasheet gives a power-up sequence, the first-edge split is computed by hand, and two stress runs start from empty capacitors.
     - Not built yet (``eupsamplecells:block:bootswitch``, ``eupsamplecells:bench:stress``).
   * - S7
     - medium
     - A model with only the differential residue misses each side's common-mode pedestal by more than its 2 mV window.
     - The model has a pedestal and a trim step per side and outputs VCM in track, and its test compares each side in track and hold.
     - Not built yet (``eupsamplecells:view:verilog_a``).
   * - S8
     - high
     - At the start of hold the input drives the bottom-plate pull-down, and no ideal source shows the charge drawn.
     - The ``ron`` bench prints ``qin`` at both full-scale polarities, the datasheet states it, and the pull-down is sized with the discharge delay.
     - The sampler's ``ron`` bench prints ``qin`` of 0.21 to 0.34 pC over both levels and the sign-off corners on the schematic (``signoff run signoff/sampler.toml -j 2``). The sampler's datasheet is not built yet (``eupsamplecells:view:datasheet``).
   * - S9
     - low
     - One transient a code gives about 550 transients a run, past the CI budget.
     - All 31 codes are stepped in one transient, and the chosen code is confirmed by one short run.
     - The pedestal bench steps all 31 codes in one transient of 33 periods and confirms the chosen code by one short run of 3 periods, and ``doc/budget.md`` counts its runs. The sampler's sign-off run took 5 min 8 s on two cores on the schematic.
   * - S10
     - medium
     - With the output on a bare capacitor the input moves away from the held output, so a correct switch fails the forward-bias limit.
     - The stress bench loads the output as the sampler does, with 1 pF tied to VCM in hold.
     - Not built yet (``eupsamplecells:bench:stress``).
   * - S11
     - medium
     - A 10 % window on VGS passes a swapped Cfix sign, a halved Cpar, or both left out.
     - The loss VDD - VGS is compared within 25 %, and the fault's VGS with the bench under the patch within 10 %.
     - ``hand_bootstrap_relation`` holds the hand relation to one value. The comparison with the ``ron`` bench is not built yet (``eupsamplecells:bench:ron``, ``bootswitch:faults:bootcap_tenth``).
   * - S12
     - medium
     - Taken from start-up cycles, ``qin`` has no cycle at 1.15 V and is set by charging the empty load.
     - The ``ron`` bench clocks several periods at 0.65 V and at 1.15 V before the ramp and reads ``qin`` from a settled period at each.
     - Not built yet (``eupsamplecells:bench:ron``).
   * - S13
     - medium
     - A fault patched into the bootstrapped switch leaves the sampler's GDS clean, so a real catch is listed as a miss.
     - The sampler's GDS depends on every generator it places, and a fault is listed as a miss only when its extracted netlist differs from the clean one.
     - The Makefile builds ``build/gds/sampler.gds`` from ``layout/cells/sampler.tcl``, the bootstrapped switch's generator and the library. Under ``tests/faults/bootcap_tenth.patch``, which patches only the bootstrapped switch's generator and schematic, the extracted sampler shows both bootstrap capacitors at 3.83 um, and ``signoff run signoff/sampler.toml -j 2`` at commit 89d5f3a catches the sampler's own faults ``bootcap_tenth`` (``spec:ron_max``) and ``gate_open`` (``lvs``).
   * - S14
     - high
     - Released on the track edge, the pull-down lets the bottom plate fall to about -0.6 V, which overstresses and forward-biases the charging device.
     - The pull-down holds the bottom plate at VSS until the capacitor-to-gate PMOS has joined the capacitor to the gate.
     - Not built yet (``eupsamplecells:block:bootswitch``, ``eupsamplecells:bench:stress``).
   * - S15
     - medium
     - At the start of hold the top plate dips 0.3 to 0.45 V below the neighbouring wells, so a 0.3 V limit fails a correct sampler.
     - The forward-bias limit is 0.5 V.
     - Not built yet (``eupsamplecells:bench:stress``).
   * - S16
     - medium
     - At ss_125 the held node leaks during hold, and a sample read early gives 88.8 dB where the end of hold gives 79.5 dB.
     - The FFT bench takes each sample at the end of its hold phase.
     - ``benches/fft.sp`` reads each sample 100 ps before the CLK rise that ends its hold phase, and the test ``fft_deck_ideal`` checks all 64 sampling times on an ideal stand-in. ``signoff run signoff/sampler.toml -j 2`` at commit 89d5f3a runs it on the extracted sampler, where ss_125 gives the lowest SFDR, 85.07 dB.
   * - S17
     - high
     - A trim unit of 0.98 um gave 0.83 mV at tt_27 against 0.69 mV by hand, and can pass 1.0 mV at a low-capacitance corner.
     - The unit is sized from the bench to about 0.75 mV at tt_27, and the hand charge model is mended until it agrees within 25 %.
     - The pedestal bench sized the unit to 0.86 um, which gives 0.746 mV at tt_27 and at most 0.945 mV at the crossing sf_125 with low capacitance. The mended hand model takes the channel charge from the operating point and the overlap over the whole gate swing, and ``pedestal_hand_corners`` compares it with the bench at the three sign-off corners within 25 % (trim unit -1.4 to +0.6 %, one side's pedestal +0.1 to +3.5 %).

3. Own layout checks
--------------------

The project's two layout checks cover faults that extraction and LVS cannot see. Each runs on the clean cell in ``make test`` and under its planted fault in ``signoff run signoff/primitives.toml``, as the table below shows.

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Planted fault
     - Finding
   * - ring closure
     - ``make check-ring``
     - ``ring_gap`` (a gap in the p-tap ring of ``ring_test``)
     - none (a fault of the plan's fault table)
   * - array placement
     - ``make check-centroid``
     - ``centroid_swap`` (one P unit traded with its N neighbour in ``mim_test``)
     - R5
