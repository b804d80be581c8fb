Second review of the sampler plan
=================================

1. Cases
--------

A second reading of the plan and the specification found four cases in which the design could be wrong while every row passes. None of the parts involved is built yet, so none could be simulated. Each rule below is written into the reason of the pending row that stands for the part, and that row stays on the list until the part is built with the rule and its test.

The cases are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Case
     - Finding
     - Rule for the part
     - Pending row
   * - 1
     - The device that connects the input to the bootstrap capacitor's bottom plate has its p-well on the input. In hold the bottom plate is at VSS, so the p-well to n+ junction is forward-biased by up to 1.15 V and the input sees a DC path to VSS, which no bench with an ideal input source would notice.
     - The p-well of that device follows the bottom plate (VSS in hold, Vin in track). The stress bench also fails on more than 0.3 V of forward bias at every MOS source-body and drain-body junction, not only at the well junctions.
     - ``eupsamplecells:block:bootswitch`` and ``eupsamplecells:bench:stress``
   * - 2
     - A trim dummy with its gate at VDD takes a channel charge that depends on the held voltage, so a trimmed side adds signal-dependent error that does not cancel. The FFT bench would run only at code zero and miss it.
     - The FFT bench runs at signed codes -15, 0 and +15 and prints the lowest SFDR as ``sfdr``. If it misses, the trim charge is made independent of the held voltage.
     - ``eupsamplecells:bench:fft``
   * - 3
     - The trim can lose one direction, or shrink below its range at a slow corner, while ``residue_span`` and ``trimmed`` still pass.
     - At every corner codes -15 and +15 must each move the held output at least 7.5 mV from code zero, in opposite directions that the datasheet states.
     - ``eupsamplecells:bench:pedestal``
   * - 4
     - The behavioural model could hold the input with the wrong sign and gain, because its test compares only pedestal and noise, which are measured with the inputs at VCM.
     - Each held side of the model is VCM - a (Vin - VCM) plus pedestal and noise, with a = C/(C + Cbottom), sampled on CLK falling. Its test compares the held outputs with the extracted sampler at both full-scale polarities.
     - ``eupsamplecells:view:verilog_a``
