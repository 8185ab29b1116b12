noise: input-referred noise of the preamp, an estimate from .noise
* ngspice has no periodic noise analysis, and its devices are silent in a transient: this figure is
* an ESTIMATE from a small-signal .noise analysis about a static operating point, not the noise of
* the clocked slicer. It is the preamp's differential output noise v(x1.op, x1.on), integrated
* from 1 MHz to 20 GHz, divided by the preamp's gain at 1 MHz (its DC gain). The clock is held low
* (precharge): the latch's input pair is off and loads the preamp with its gate and drain
* capacitance; the latch's own noise at its decision is NOT in this estimate.
* slicer_analog in slicing mode (iso = 0, short = 0), code 32, half = 1; the input series switches
* and the bias block are in, and make their noise. The bench's source resistors (50 ohm a side)
* are noiseless (noisy=0), so that the figure is the IP's own noise.
* The load resistors are rppd (OSDI model r3_cmc): their contribution is read from the analysis
* (body thermal and 1/f, end resistance thermal and shot noise of both loads) and the deck prints
* no figure unless it is above zero and below the total. (The per-device total vector that ngspice
* writes for an OSDI instance, e.g. onoise_total_n.x1.xpre.xrlp.nr1, is not the sum of its parts
* in ngspice 45, so the parts are summed here.)
* Figures: noise_mv_rms       input-referred noise estimate, mV rms
*          rppd_noise_mv_rms  the part of it from the two rppd loads (input-referred, mV rms)
*          noise_gain         the gain used (output over input noise density at 1 MHz)
* Models, temperature, vdd and vcm come from the caller; the leaf cells too.
.include cells/slicer_analog.spice

* supply and the 20 uA reference (sunk by the macro)
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* differential source: one source, split into +1/2 and -1/2 about the common mode, 50 ohm a side
Vcm cm 0 {vcm}
Vd vd 0 dc 0 ac 1
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rsp sp inp 50 noisy=0
Rsn sn inn 50 noisy=0

* clock held low (precharge) through 50 ohm
Vclk clks 0 0
Rclk clks clk 50

* controls: slicing mode, code 32 (t5 = 1, others 0), half = 1
Viso iso 0 0
Vshort short 0 0
Vhalf half 0 {vdd}
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

X1 inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd 0 slicer_analog
Cdout dout 0 10f

* the SR latch holds either bit in precharge; start the solver at dout = 0, not at its balanced point
.nodeset v(x1.xsr.q)=0 v(x1.xsr.qb)={vdd}

.control
* 40 points a decade; the last argument asks for the per-device parts of the integrated noise
noise v(x1.op, x1.on) Vd dec 40 1meg 20g 1
* noise1: spectra; the gain at 1 MHz is the ratio of output to input-referred density
setplot noise1
let noise_gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain_keep = "$&noise_gain"
* noise2: integrated noise, V rms
setplot noise2
let gain = $gain_keep
let out_v2 = onoise_total^2
let rlp_v2 = "onoise_total_n.x1.xpre.xrlp.nr1_body thermal noise"^2
let rlp_v2 = rlp_v2 + "onoise_total_n.x1.xpre.xrlp.nr1_body 1/f noise"^2
let rlp_v2 = rlp_v2 + "onoise_total_n.x1.xpre.xrlp.nr1_end 1 resistance thermal noise"^2
let rlp_v2 = rlp_v2 + "onoise_total_n.x1.xpre.xrlp.nr1_end 2 resistance thermal noise"^2
let rlp_v2 = rlp_v2 + "onoise_total_n.x1.xpre.xrlp.nr1_end 1 parasitic shot noise"^2
let rlp_v2 = rlp_v2 + "onoise_total_n.x1.xpre.xrlp.nr1_end 2 parasitic shot noise"^2
let rln_v2 = "onoise_total_n.x1.xpre.xrln.nr1_body thermal noise"^2
let rln_v2 = rln_v2 + "onoise_total_n.x1.xpre.xrln.nr1_body 1/f noise"^2
let rln_v2 = rln_v2 + "onoise_total_n.x1.xpre.xrln.nr1_end 1 resistance thermal noise"^2
let rln_v2 = rln_v2 + "onoise_total_n.x1.xpre.xrln.nr1_end 2 resistance thermal noise"^2
let rln_v2 = rln_v2 + "onoise_total_n.x1.xpre.xrln.nr1_end 1 parasitic shot noise"^2
let rln_v2 = rln_v2 + "onoise_total_n.x1.xpre.xrln.nr1_end 2 parasitic shot noise"^2
let noise_mv_rms = sqrt(out_v2) / gain * 1000
let rppd_noise_mv_rms = sqrt(rlp_v2 + rln_v2) / gain * 1000
let rppd_share = (rlp_v2 + rln_v2) / out_v2
echo "noise_gain = $&gain"
echo "rppd_share_of_power = $&rppd_share"
if rppd_share > 0
  if rppd_share < 1
    echo "rppd_noise_mv_rms = $&rppd_noise_mv_rms"
    echo "noise_mv_rms = $&noise_mv_rms"
  else
    echo "noise: the rppd loads' part is not below the total; no figure printed"
  end
else
  echo "noise: the rppd loads make no noise; no figure printed"
end
.endc
.end
