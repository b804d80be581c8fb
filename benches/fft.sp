fft : held samples of a coherent full-scale sine at three trim codes
* ============================================================================
* fft.sp : held differential samples at signed trim codes
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* 31 input cycles in 64 clock periods. Period k tracks in its first half and
* holds in its second; periods 0 and 1 settle and periods 2 to 65 give one
* sample each, read sample_lead before the next CLK rise.
.param period      = 20n
.param fin         = {31 / (64 * period)}
.param settle      = 2
.param samples     = 64
.param sample_lead = 100p
.param vcm         = 0.9
.param amplitude   = 0.25

* ----------------------------------------------------------------------------
* Trim code
* ----------------------------------------------------------------------------

* A signed code c drives TRIMN with c and TRIMP with 0 for c > 0, and TRIMP
* with -c and TRIMN with 0 for c < 0, each magnitude as a binary word.
.param code       = 0
.param trimp_word = {max(-code, 0)}
.param trimn_word = {max(code, 0)}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

VDD    VDD    0     dc {vdd}
VCLK   CLK    0     pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
VVCM   VCM    0     dc {vcm}
VINP   INP    0     sin({vcm} {amplitude} {fin})
VINN   INN    0     sin({vcm} {-amplitude} {fin})

VTP3   TRIMP3 0     dc {vdd * (floor(trimp_word / 8) - 2 * floor(trimp_word / 16))}
VTP2   TRIMP2 0     dc {vdd * (floor(trimp_word / 4) - 2 * floor(trimp_word / 8))}
VTP1   TRIMP1 0     dc {vdd * (floor(trimp_word / 2) - 2 * floor(trimp_word / 4))}
VTP0   TRIMP0 0     dc {vdd * (trimp_word - 2 * floor(trimp_word / 2))}
VTN3   TRIMN3 0     dc {vdd * (floor(trimn_word / 8) - 2 * floor(trimn_word / 16))}
VTN2   TRIMN2 0     dc {vdd * (floor(trimn_word / 4) - 2 * floor(trimn_word / 8))}
VTN1   TRIMN1 0     dc {vdd * (floor(trimn_word / 2) - 2 * floor(trimn_word / 4))}
VTN0   TRIMN0 0     dc {vdd * (trimn_word - 2 * floor(trimn_word / 2))}

xdut   VDD 0 CLK INP INN VCM OUTP OUTN
+      TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0 sampler

* Following stage
CLOADP OUTP   0     50f
CLOADN OUTN   0     50f

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* Tolerances ten times looser than the pedestal deck's, which only the
* trimmed pedestal needs; they leave a numerical spur floor near -90 dBc.
.options reltol=1e-4 vntol=1e-6
.csparam period      = {period}
.csparam settle      = {settle}
.csparam samples     = {samples}
.csparam sample_lead = {sample_lead}

.control
set wr_singlescale
set wr_vecnames

* Linear interpolation, so no sample draws on points past the CLK rise
set polydegree = 1

let stop = (settle + samples) * period

* One transient a code, written to fft_m15.txt, fft_0.txt and fft_p15.txt
foreach code -15 0 15
  let magnitude = abs($code)
  set tag = $&magnitude
  if $code < 0
    set tag = m$&magnitude
  end
  if $code > 0
    set tag = p$&magnitude
  end
  alterparam code = $code
  reset
  tran 50p $&stop
  let held = v(OUTP) - v(OUTN)
  set run = $curplot

  * End of each hold phase
  setplot new
  let time = (vector(samples) + settle + 1) * period - sample_lead
  setscale time
  let held = interpolate({$run}.held)
  wrdata fft_{$tag}.txt held
end
.endc

.end
