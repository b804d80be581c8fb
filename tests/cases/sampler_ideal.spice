* ============================================================================
* sampler_ideal.spice : ideal sample-and-hold stand-in for bench tests
* ============================================================================

* Pins, held gain and output sense follow the sampler: each output sits at
* VCM in track and at VCM - a (Vin - VCM) in hold, plus 0.75 mV of pedestal
* per trim unit on its own side. The outputs follow the CLK edge rather than
* jump, because a step into the bench's load capacitor stops the transient.
.subckt sampler VDD VSS CLK INP INN VCM OUTP OUTN
+ TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0
.param gain = 0.95
.param unit = 0.75m

* ----------------------------------------------------------------------------
* Track switches and hold capacitors
* ----------------------------------------------------------------------------

* The switches close only while CLK stands at VDD, so every sample ends on
* the source's breakpoint at the start of the CLK fall, and the RC of 100 ps
* is a linear filter that the time step resolves.
BCLOSE CLOSE VSS   v = v(CLK) / v(VDD)
SP     INP   TOPP  CLOSE VSS   track
SN     INN   TOPN  CLOSE VSS   track
CP     TOPP  VSS   1p
CN     TOPN  VSS   1p
.model track sw vt=0.9999 vh=0.00005 ron=100 roff=1e15

* ----------------------------------------------------------------------------
* Held outputs
* ----------------------------------------------------------------------------

BTP    CODEP VSS   v = (8 * v(TRIMP3) + 4 * v(TRIMP2) + 2 * v(TRIMP1) + v(TRIMP0)) / v(VDD)
BTN    CODEN VSS   v = (8 * v(TRIMN3) + 4 * v(TRIMN2) + 2 * v(TRIMN1) + v(TRIMN0)) / v(VDD)
BHOLD  HOLD  VSS   v = 1 - v(CLK) / v(VDD)
BOP    OUTP  VSS   v = v(VCM) + v(HOLD) * (unit * v(CODEP) - gain * (v(TOPP) - v(VCM)))
BON    OUTN  VSS   v = v(VCM) + v(HOLD) * (unit * v(CODEN) - gain * (v(TOPN) - v(VCM)))
.ends sampler
