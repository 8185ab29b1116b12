halfrate: two slicers clocked 180 degrees apart on one 2.5 Gb/s PRBS7 stream of 10 mV
.include cells/slicer_analog.spice
* reltol 1e-3 over the project's 1e-4: 1.3 times faster, the same decisions
.option reltol=1e-3
* KLU: 9 % faster than the default solver on the residual bench, with its figures unchanged
.options klu

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias1 vdd ibias1 20u
Ibias2 vdd ibias2 20u

* CLOCKS
* 1.25 GHz through 50 ohm with 30 ps edges; clkb rises 400 ps after clk, in the middle of the
* next bit. Both rising edges fall in the middle of a bit at the input pins.
Vclk clks 0 pulse(0 {vdd} 385p 30p 30p 370p 800p)
Rclk clks clk 50
Vclkb clkbs 0 pulse(0 {vdd} 785p 30p 30p 370p 800p)
Rclkb clkbs clkb 50

* PRBS7 SOURCE
* x^7 + x^6 + 1 shifted at 2.5 GHz, a bit boundary every 400 ps from 200 ps
Vbit bitclks 0 pulse(0 1 185p 30p 30p 170p 400p)
.model clkin adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model shift d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p
.model shift1 d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p ic=1
.model fb d_xor rise_delay=5p fall_delay=5p input_load=1f
.model dataout dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=30p t_fall=30p
Abclk [bitclks] [dbclk] clkin
Afb [lfsr6 lfsr5] lfsrin fb
Aq0 lfsrin dbclk null null lfsr0 lfsrb0 shift1
Aq1 lfsr0 dbclk null null lfsr1 lfsrb1 shift
Aq2 lfsr1 dbclk null null lfsr2 lfsrb2 shift
Aq3 lfsr2 dbclk null null lfsr3 lfsrb3 shift
Aq4 lfsr3 dbclk null null lfsr4 lfsrb4 shift
Aq5 lfsr4 dbclk null null lfsr5 lfsrb5 shift
Aq6 lfsr5 dbclk null null lfsr6 lfsrb6 shift
Adata [lfsr6] [data] dataout

* INPUT
* +/-5 mV a side about vcm through 50 ohm, shared by both slicers
Bp sp 0 v = {vcm} + 0.005*(2*v(data) - 1)
Bn sn 0 v = {vcm} - 0.005*(2*v(data) - 1)
Rsp sp inp 50
Rsn sn inn 50

* CONTROLS
* slicing mode at code 32, rounding cell in its final position
Vzero zero 0 0
Vone one 0 {vdd}

* SLICERS
X1 inp inn clk ibias1 zero zero one zero zero zero zero zero one dout1 vdd 0 slicer_analog
X2 inp inn clkb ibias2 zero zero one zero zero zero zero zero one dout2 vdd 0 slicer_analog
Cdout1 dout1 0 10f
Cdout2 dout2 0 10f

.control
save v(clk) v(clkb) v(data) v(dout1) v(dout2) v(vdd)
* largest step 10 ps: at tt and ss_cold the decisions of a 5 ps step
tran 10p 107.5n
meas tran vddv find v(vdd) at=1n
* the bit on the pins at each rising edge (edge k of clk at 0.4 + 0.8 k ns, of clkb 0.4 ns later)
* against that slicer's dout 780 ps later, just before its next edge; edges from 10 ns on
let nerr_a = 0
let nerr_b = 0
let ncmp_a = 0
let ncmp_b = 0
let bad = 0
let k = 12
while ncmp_a lt 120
  let tbit_a = 0.4n + k*0.8n
  let tbit_b = tbit_a + 0.4n
  let bit_a = -9
  let bit_b = -9
  let dec_a = -9
  let dec_b = -9
  meas tran bit_a find v(data) at=$&tbit_a
  meas tran bit_b find v(data) at=$&tbit_b
  let tdec_a = tbit_a + 0.78n
  let tdec_b = tbit_b + 0.78n
  meas tran dec_a find v(dout1) at=$&tdec_a
  meas tran dec_b find v(dout2) at=$&tdec_b
  if bit_a lt -1 or bit_b lt -1 or dec_a lt -1 or dec_b lt -1
    let bad = 1
    break
  end
  let want_a = bit_a gt 0.5
  let got_a = dec_a gt vddv/2
  let want_b = bit_b gt 0.5
  let got_b = dec_b gt vddv/2
  if want_a ne got_a
    let nerr_a = nerr_a + 1
  end
  if want_b ne got_b
    let nerr_b = nerr_b + 1
  end
  let ncmp_a = ncmp_a + 1
  let ncmp_b = ncmp_b + 1
  let k = k + 1
end
let errors = nerr_a + nerr_b
echo "compared_clk = $&ncmp_a"
echo "compared_clkb = $&ncmp_b"
if ncmp_a ge 120 and ncmp_b ge 120 and bad eq 0
  echo "errors_clk = $&nerr_a"
  echo "errors_clkb = $&nerr_b"
  echo "errors = $&errors"
else
  echo "halfrate: fewer than 120 decisions compared a slicer, or a read failed: errors not measured"
end
.endc
.end
