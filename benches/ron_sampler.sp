ron_sampler : sampler main switch Ron over the input range, input charge
* ============================================================================
* ron_sampler.sp : Ron, smallest VGS and input charge of the sampler
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* The positive side sees the stimulus of benches/ron.sp: six clocked periods
* at 0.65 V, six at 1.15 V, then CLK held high (track) while the input ramps
* from 1.13 V to 0.67 V under a 20 mV tone at 100 MHz. The negative input
* stays at VCM and the trim at code zero.
.param period = 20n
.param hold_from = 240n

VDD   VDD   0     dc {vdd}
VCK   CK0   0     pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
BCK   CLK   0     v = time > hold_from ? {vdd} : v(CK0)
VCM   VCM   0     dc 0.9

VDC   IN0   0     pwl(0 0.65  119n 0.65  120n 1.15  240n 1.15  250n 1.13  450n 0.67)
VTONE INS   IN0   sin(0 20m 100Meg 250n)

* Input current through its own zero-volt source
VLOAD INS   IN    dc 0

xdut  VDD 0 CLK IN VCM VCM OUTP OUTN 0 0 0 0 0 0 0 0 sampler

CLOADP OUTP 0     50f
CLOADN OUTN 0     50f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.options reltol=1e-5 vntol=1e-7
.control
tran 50p 450n

* Charge drawn from the input in the fifth period at each level
meas tran q_low  integ i(VTONE) from=80n to=100n
meas tran q_high integ i(VTONE) from=200n to=220n
let qin_low  = -q_low * 1e12
let qin_high = -q_high * 1e12
let qin      = qin_high
if qin_low > qin_high
  let qin = qin_low
end
echo "qin_low = $&qin_low"
echo "qin_high = $&qin_high"
echo "qin = $&qin"

* Settled VGS at the end of track in the same periods
meas tran gate_low  find v(xdut.xbootp.GATE) at=89n
meas tran gate_high find v(xdut.xbootp.GATE) at=209n
let vgs_low  = gate_low - 0.65
let vgs_high = gate_high - 1.15
echo "vgs_low = $&vgs_low"
echo "vgs_high = $&vgs_high"

* Boosted gate of the bottom-plate switches over VCM, settled in track
meas tran bottom_gate find v(xdut.BOTTOMG) at=300n
let vgs_bottom = bottom_gate - 0.9
echo "vgs_bottom = $&vgs_bottom"

* Uniform grid with named columns for benches/ron.tcl
linearize v(IN) v(xdut.TOPP) i(VLOAD) v(xdut.xbootp.GATE) v(OUTP) i(VCM)

* Bottom-plate switch Ron over the tone periods, from the held node's
* offset from VCM and the switch's own current, which is all that VCM
* carries in track with the negative input at VCM (indices 5200 to 8999 of
* the 50 ps grid are 260 ns to 450 ns)
let bottom  = v(OUTP)[5200,8999] - 0.9
let current = i(VCM)[5200,8999]
let ron_bottom = mean(bottom * current) / mean(current * current)
echo "ron_bottom = $&ron_bottom"

set wr_singlescale
set wr_vecnames
wrdata ron_ramp.txt v(IN) v(xdut.TOPP) i(VLOAD) v(xdut.xbootp.GATE)
.endc

.end
