noise: input-referred noise of the preamp, an estimate from .noise
.include cells/slicer_analog.spice

* ngspice has no periodic noise analysis and its devices are silent in a transient, so this is an
* estimate about a static operating point: the preamp's differential output noise from 1 MHz to
* 20 GHz over its gain at 1 MHz, clock held low. The latch's own noise at its decision is not in it.

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* INPUT
* noiseless 50 ohm a side, so that the figure is the IP's own noise
Vcm cm 0 {vcm}
Vd vd 0 dc 0 ac 1
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rsp sp inp 50 noisy=0
Rsn sn inn 50 noisy=0

* CLOCK AND CONTROLS
* precharge, slicing mode, code 32, rounding cell in its final position
Vclk clks 0 0
Rclk clks clk 50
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
.nodeset v(x1.xsr.q)=0 v(x1.xsr.qb)={vdd}

* RPPD REPLICA
* The kit's rppd must make noise before the figure is trusted. A bench-side load of the preamp's
* size into a noiseless 1.5 kohm is read on its own; the extracted netlist renames the loads, so
* they can't be read inside the IP.
Vref ref0 0 dc 0 ac 1
XRREF ref0 ref 0 rppd w=2u l=9.7u
Rrefl ref 0 1.5k noisy=0

.control
noise v(x1.op, x1.on) Vd dec 40 1meg 20g
setplot noise1
let noise_gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain_keep = "$&noise_gain"
setplot noise2
let noise_mv_rms = onoise_total / $gain_keep * 1000
set noise_keep = "$&noise_mv_rms"

* replica: its density at 1 MHz against the thermal noise of the measured resistance at -40 C,
* the coldest corner, so the bound holds at every corner
noise v(ref) Vref dec 10 1meg 1g
setplot noise3
let gain_ref = onoise_spectrum[0] / inoise_spectrum[0]
let rref = 1.5k * (1 / gain_ref - 1)
let expect = sqrt(4 * 1.380649e-23 * 233.15 * rref) * gain_ref
let rppd_noise_ratio = onoise_spectrum[0] / expect
echo "noise_gain = $gain_keep"
echo "rppd_ohm = $&rref"
echo "rppd_noise_ratio = $&rppd_noise_ratio"
if rppd_noise_ratio > 0.5
  echo "noise_mv_rms = $noise_keep"
else
  echo "noise: the rppd replica makes less than half its thermal noise; no figure printed"
end
.endc
.end
