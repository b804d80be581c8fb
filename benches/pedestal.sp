pedestal : held differential pedestal over the signed trim codes
* ============================================================================
* pedestal.sp : trim levels, calibrated code and trimmed pedestal
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Both inputs sit at VCM. One transient walks the signed code from -15 to
* +15, one clock period each from period 2 on; the trim pins change 3 ns into
* track and settle while the bottom-plate switches are on. With walk = 0 the
* pins hold the code of the parameter code. The control block repeats period,
* first and sample points as numbers.
.param period = 20n
.param first  = 2
.param shift  = 3n
.param rise   = 200p
.param walk   = 1
.param code   = 0

VDD   VDD   0     dc {vdd}
VCLK  CLK   0     pulse(0 {vdd} 0 50p 50p {period/2 - 50p} {period})
VCM   VCM   0     dc 0.9

xdut  VDD 0 CLK VCM VCM VCM OUTP OUTN
+     TRIMP3 TRIMP2 TRIMP1 TRIMP0 TRIMN3 TRIMN2 TRIMN1 TRIMN0 sampler

CLOADP OUTP 0     50f
CLOADN OUTN 0     50f

* Signed code of period p, its sides' bits, and each pin ramped from the
* last period's bit to this period's. The code is rounded because ngspice
* carries the parameters with an error of a few 1e-15, which floor would
* turn into the code below.
.func codeof(p)   {walk ? min(15, max(-15, floor(p - first - 15 + 0.5))) : code}
.func bit(x, k)   {floor(x / pow(2, k)) - 2 * floor(x / pow(2, k + 1))}
.func nbit(p, k)  {bit(max(codeof(p), 0), k)}
.func pbit(p, k)  {bit(max(-codeof(p), 0), k)}
.func phase(t)    {floor((t - shift) / period)}
.func edge(t)     {min(1, max(0, (t - shift - period * phase(t)) / rise))}
.func ntrim(k, t) {vdd * (nbit(phase(t) - 1, k) + (nbit(phase(t), k) - nbit(phase(t) - 1, k)) * edge(t))}
.func ptrim(k, t) {vdd * (pbit(phase(t) - 1, k) + (pbit(phase(t), k) - pbit(phase(t) - 1, k)) * edge(t))}

BTRIMP3 TRIMP3 0  v = ptrim(3, time)
BTRIMP2 TRIMP2 0  v = ptrim(2, time)
BTRIMP1 TRIMP1 0  v = ptrim(1, time)
BTRIMP0 TRIMP0 0  v = ptrim(0, time)
BTRIMN3 TRIMN3 0  v = ntrim(3, time)
BTRIMN2 TRIMN2 0  v = ntrim(2, time)
BTRIMN1 TRIMN1 0  v = ntrim(1, time)
BTRIMN0 TRIMN0 0  v = ntrim(0, time)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The default reltol allows about 0.9 mV on a 0.9 V node, more than the
* trimmed row, so this deck sets its own.
.options reltol=1e-5 vntol=1e-7
.control

* Walk: held level of every code, end of hold less end of track, in mV.
* The 0.1 ns grid puts the end of track at index 99 and the end of hold at
* index 195 of each period's 200.
tran 0.1n 660n
linearize v(OUTP) v(OUTN)
let differential = v(OUTP) - v(OUTN)
let positive     = v(OUTP)
let negative     = v(OUTN)
let levels = vector(31)
echo "code differential positive negative" > pedestal_levels.txt
let k = 0
while k < 31
  let track = (k + 2) * 200 + 99
  let held  = (k + 2) * 200 + 195
  let signed_code = k - 15
  let level_d = 1000 * (differential[held] - differential[track])
  let level_p = 1000 * (positive[held] - positive[track])
  let level_n = 1000 * (negative[held] - negative[track])
  let levels[$&k] = level_d
  echo "$&signed_code $&level_d $&level_p $&level_n" >> pedestal_levels.txt
  let k = k + 1
end

* Code whose level lies nearest zero, the lowest code of equals
let best = 0
let k = 1
while k < 31
  if abs(levels[k]) < abs(levels[best])
    let best = k
  end
  let k = k + 1
end
let chosen = best - 15
echo "$&chosen" > pedestal_chosen.txt

* Short run at the chosen code; reset keeps the sample's mismatch
alterparam walk = 0
alterparam code = $&chosen
reset
tran 0.1n 60n
linearize v(OUTP) v(OUTN)
let differential = v(OUTP) - v(OUTN)
let trimmed = abs(1000 * (differential[595] - differential[499]))
echo "trimmed = $&trimmed"
.endc

.end
