preamp_ac: preamp DC gain and -3 dB bandwidth, loaded by the StrongARM latch and the trim DAC
* The latch's input capacitance differs between precharge (clk low) and evaluation (clk high,
* decided), so both phases are run and the worse of each figure is printed.
.include cells/slicer_analog.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Ibias vdd ibias 20u

* DIFFERENTIAL SOURCE, 100 OHM A SIDE
Vcm cm 0 {vcm}
Vd vd 0 dc 0 ac 1
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rsp sp inp 100
Rsn sn inn 100

* STATIC CLOCK: PRECHARGE, THEN EVALUATION
.param clkhi = 0
Vclk clks 0 {clkhi*vdd}
Rclk clks clk 50

* CONTROLS: SLICING, CODE 32, HALF = 1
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
* dout drives the next stage's input (synchroniser or deserialiser), estimate
Cdout dout 0 5f

* In evaluation the latch has decided; start the operating point there (lp high, ln low), not at
* its balanced point, which a symmetric latch otherwise offers the solver.
.nodeset v(x1.lp)={vdd} v(x1.ln)=0

.control
save x1.op x1.on
* PRECHARGE
ac dec 40 100k 100g
let adiff = mag(v(x1.op) - v(x1.on))
meas ac gain_clk_lo find adiff at=100k
let adb = db(adiff) - db(gain_clk_lo)
meas ac bw_lo when adb = -3 fall=1
* keep the figures as variables: the next analysis opens a new plot (a failed measure leaves the
* variable unset, and the lines that use it then fail)
set g_lo = "$&gain_clk_lo"
set f_lo = "$&bw_lo"
* RESPONSE POINTS, TEN A DECADE FROM 100 MHZ
let response_index = 120
while response_index <= 220
  let response_ghz = real(frequency[response_index]) / 1e9
  let response_gain = adiff[response_index]
  echo "response_clk_lo_ghz_$&response_index = $&response_ghz"
  echo "response_clk_lo_gain_$&response_index = $&response_gain"
  let response_index = response_index + 4
end
* EVALUATION, LATCH DECIDED
alterparam clkhi = 1
reset
ac dec 40 100k 100g
let adiff = mag(v(x1.op) - v(x1.on))
meas ac gain_clk_hi find adiff at=100k
let adb = db(adiff) - db(gain_clk_hi)
meas ac bw_hi when adb = -3 fall=1
* RESPONSE POINTS, TEN A DECADE FROM 100 MHZ
let response_index = 120
while response_index <= 220
  let response_ghz = real(frequency[response_index]) / 1e9
  let response_gain = adiff[response_index]
  echo "response_clk_hi_ghz_$&response_index = $&response_ghz"
  echo "response_clk_hi_gain_$&response_index = $&response_gain"
  let response_index = response_index + 4
end
let g_lo = $g_lo
let bw_clk_lo_ghz = $f_lo / 1e9
let bw_clk_hi_ghz = bw_hi / 1e9
let gain = min(g_lo, gain_clk_hi)
let bw_ghz = min(bw_clk_lo_ghz, bw_clk_hi_ghz)
echo "gain_clk_lo = $&g_lo"
echo "gain_clk_hi = $&gain_clk_hi"
echo "bw_clk_lo_ghz = $&bw_clk_lo_ghz"
echo "bw_clk_hi_ghz = $&bw_clk_hi_ghz"
echo "gain = $&gain"
echo "bw_ghz = $&bw_ghz"
.endc
.end
