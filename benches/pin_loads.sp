pin_loads: input admittance of inp, ibias and the charge the clk pin draws, slicing mode, code 32
.include cells/slicer_analog.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias dc 20u ac {acb}

* INPUTS DRIVEN STRAIGHT AT THE PINS (inp carries the ac volt)
* No source resistance here: the current into the pin is the admittance being read.
.param acp = 1 acb = 0 clkhi = 0 isov = 0 shortv = 0
Vinp inp 0 dc {vcm} ac {acp}
Vinn inn 0 dc {vcm}

* STATIC CLOCK FOR THE AC PARTS
Vclk clks 0 {clkhi*vdd}
Rclk clks clk 50

Viso iso 0 {isov*vdd}
Vshort short 0 {shortv*vdd}
Vhalf half 0 {vdd}
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

X1 inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd 0 slicer_analog
Cdout dout 0 10f
.nodeset v(x1.lp)={vdd} v(x1.ln)=0 v(x1.xsr.q)=0 v(x1.xsr.qb)={vdd}

.control
save vinp#branch x1.ibias ibias
* INP, SLICING, CLK LOW
ac lin 1 1.25e9 1.25e9
let y = -vinp#branch
let cin = imag(y) / (2 * 3.141592653589793 * 1.25e9) * 1e15
echo "inp_c_lo_1g25_ff = $&cin"
let rin = 1 / real(y) / 1e3
echo "inp_r_lo_1g25_kohm = $&rin"
ac lin 1 2e9 2e9
let y = -vinp#branch
let cin = imag(y) / (2 * 3.141592653589793 * 2e9) * 1e15
echo "inp_c_lo_2g_ff = $&cin"
let rin = 1 / real(y) / 1e3
echo "inp_r_lo_2g_kohm = $&rin"
* INP, SLICING, CLK HIGH (DECIDED)
alterparam clkhi = 1
reset
ac lin 1 1.25e9 1.25e9
let y = -vinp#branch
let cin = imag(y) / (2 * 3.141592653589793 * 1.25e9) * 1e15
echo "inp_c_hi_1g25_ff = $&cin"
let rin = 1 / real(y) / 1e3
echo "inp_r_hi_1g25_kohm = $&rin"
ac lin 1 2e9 2e9
let y = -vinp#branch
let cin = imag(y) / (2 * 3.141592653589793 * 2e9) * 1e15
echo "inp_c_hi_2g_ff = $&cin"
let rin = 1 / real(y) / 1e3
echo "inp_r_hi_2g_kohm = $&rin"
* INP, SEARCH (SERIES SWITCHES OPEN, SHUNT ON), CLK LOW
alterparam clkhi = 0
alterparam isov = 1
alterparam shortv = 1
reset
ac lin 1 1.25e9 1.25e9
let y = -vinp#branch
let cin = imag(y) / (2 * 3.141592653589793 * 1.25e9) * 1e15
echo "inp_c_search_1g25_ff = $&cin"
ac lin 1 2e9 2e9
let y = -vinp#branch
let cin = imag(y) / (2 * 3.141592653589793 * 2e9) * 1e15
echo "inp_c_search_2g_ff = $&cin"
* IBIAS: PIN VOLTAGE AND IMPEDANCE, SLICING
alterparam isov = 0
alterparam shortv = 0
alterparam acp = 0
alterparam acb = 1
reset
op
let vb = v(ibias) * 1000
echo "ibias_v_mv = $&vb"
ac dec 10 1e3 1e10
let z = mag(v(ibias))
let zdc = z[0] / 1e3
echo "ibias_z_1k_kohm = $&zdc"
meas ac ibias_f3db_hz when z = {0.7071*zdc*1e3} fall=1
.endc
.end
