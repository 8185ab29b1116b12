latch_block: StrongARM latch and SR output latch at the preamp's lowest output common mode
.param vicm = 0.72
.param rpre = 1.9k
.param cpre = 20f

* SUPPLIES
* One a block, so that each block's power can be read apart.
Vdd vdd 0 {vdd}
Vsa vdd vdd_sa 0
Vsr vdd vdd_sr 0

* CLOCK
* 50 ohm, 30 ps edges; 50 % rising crossing at 115 ps + k * 800 ps (cycle k).
* After cycle 15 the clock stops for cycles 16-18 and gives one last pulse in cycle 19.
Vclk ckp 0 pulse(0 {vdd} 100p 30p 30p 370p 800p)
Vgate gate 0 pwl(0 1 12.95n 1 12.96n 0 15.2n 0 15.21n 1 15.9n 1 15.91n 0)
Bclk clks 0 v = v(ckp)*v(gate)
Rclk clks clkr 50
Vck clkr clk 0

* DATA
* Sign + in even cycles and - in odd ones, changing 300 ps before each rising clk edge; 40 mV at
* the latch in cycles 0-5, 1 mV in cycles 6-11, 20 uV in cycles 12-15, and none from cycle 16 on,
* so that the lone pulse of cycle 19, after 2.4 ns of precharge, leaves the StrongARM undecided.
* The preamp's outputs are modelled by their resistance and capacitance.
Vsq sq 0 pulse(1 -1 615p 30p 30p 770p 1600p)
Vamp amp 0 pwl(0 0.04 4.6n 0.04 4.63n 0.001 9.4n 0.001 9.43n 20u 12.9n 20u 12.93n 0)
Bp opsrc 0 v = vicm + 0.5*v(amp)*v(sq)
Bn onsrc 0 v = vicm - 0.5*v(amp)*v(sq)
Rpp opsrc op {rpre}
Rpn onsrc on {rpre}
Cpp op 0 {cpre}
Cpn on 0 {cpre}

Xsa op on clk lp ln vdd_sa 0 strongarm
Xsr lp ln dout vdd_sr 0 srlatch
Cload dout 0 10f

* Start with dout = 0 (q low, qb high).
.ic v(xsr.q)=0 v(xsr.qb)={vdd}

.save v(clk) v(lp) v(ln) v(dout) v(xsa.ck) i(Vsa) i(Vsr) i(Vck)
.tran 1p 16.4n

* DELAY AT 40 MV
* Cycle 4 (dout rises) and cycle 5 (dout falls); the worse edge.
.meas tran d_rise trig v(clk) val={vdd/2} rise=1 td=3.2n targ v(dout) val={vdd/2} rise=1 td=3.2n
.meas tran d_fall trig v(clk) val={vdd/2} rise=1 td=4.0n targ v(dout) val={vdd/2} fall=1 td=4.0n
.meas tran lat_delay_ps param='max(d_rise, d_fall)*1e12'

* DELAY BREAKDOWN
* clk to the internal clock, clk to a 300 mV split of lp and ln, and that split to dout.
.meas tran d_clock trig v(clk) val={vdd/2} rise=1 td=3.2n targ v(xsa.ck) val={vdd/2} rise=1 td=3.2n
.meas tran clock_ps param='d_clock*1e12'
.meas tran s_rise trig v(clk) val={vdd/2} rise=1 td=3.2n targ par('v(lp)-v(ln)') val=0.3 rise=1 td=3.2n
.meas tran s_fall trig v(clk) val={vdd/2} rise=1 td=4.0n targ par('v(ln)-v(lp)') val=0.3 rise=1 td=4.0n
.meas tran split_ps param='max(s_rise, s_fall)*1e12'
.meas tran sr_ps param='max(d_rise - s_rise, d_fall - s_fall)*1e12'

* FALLING OUTPUT AT THE OUTPUT LATCH'S THRESHOLD
* From the 300 mV split to the falling StrongARM output at 0.25 V, below which the output latch's
* input inverters switch at ss. This part of sr_ps is set by the StrongARM, not by the output latch.
.meas tran t_rise trig par('v(lp)-v(ln)') val=0.3 rise=1 td=3.2n targ v(ln) val=0.25 fall=1 td=3.2n
.meas tran t_fall trig par('v(ln)-v(lp)') val=0.3 rise=1 td=4.0n targ v(lp) val=0.25 fall=1 td=4.0n
.meas tran trip_ps param='max(t_rise, t_fall)*1e12'

* STRETCH AND PRECHARGE
* Internal clock high past the pin's 400 ps, and the low phase left for the precharge (cycle 4 to 5).
.meas tran ck_high trig v(xsa.ck) val={vdd/2} rise=1 td=3.2n targ v(xsa.ck) val={vdd/2} fall=1 td=3.2n
.meas tran stretch_ps param='ck_high*1e12 - 400'
.meas tran ck_low trig v(xsa.ck) val={vdd/2} fall=1 td=3.6n targ v(xsa.ck) val={vdd/2} rise=1 td=3.6n
.meas tran precharge_ps param='ck_low*1e12'

* RESOLUTION AT 1 MV
* 1 when dout is 1, 0, 1, 0 at the end of cycles 8 to 11.
.meas tran b8 find v(dout) at=7.215n
.meas tran b9 find v(dout) at=8.015n
.meas tran b10 find v(dout) at=8.815n
.meas tran b11 find v(dout) at=9.615n
.meas tran resolves param='(b8 > vdd/2) * (b9 < vdd/2) * (b10 > vdd/2) * (b11 < vdd/2)'

* DEAD BAND
* Cycles 12-15 at 20 uV: dout read three times late in each precharge (720, 755 and 790 ps after
* the clk edge), after the slowest decisions have landed. dout_valid is 1 when every reading is
* within 10 % of a rail.
.meas tran v12a find v(dout) at=10.435n
.meas tran v12b find v(dout) at=10.470n
.meas tran v12c find v(dout) at=10.505n
.meas tran v13a find v(dout) at=11.235n
.meas tran v13b find v(dout) at=11.270n
.meas tran v13c find v(dout) at=11.305n
.meas tran v14a find v(dout) at=12.035n
.meas tran v14b find v(dout) at=12.070n
.meas tran v14c find v(dout) at=12.105n
.meas tran v15a find v(dout) at=12.835n
.meas tran v15b find v(dout) at=12.870n
.meas tran v15c find v(dout) at=12.905n
.meas tran ok12 param='((v12a < 0.1*vdd) + (v12a > 0.9*vdd)) * ((v12b < 0.1*vdd) + (v12b > 0.9*vdd)) * ((v12c < 0.1*vdd) + (v12c > 0.9*vdd))'
.meas tran ok13 param='((v13a < 0.1*vdd) + (v13a > 0.9*vdd)) * ((v13b < 0.1*vdd) + (v13b > 0.9*vdd)) * ((v13c < 0.1*vdd) + (v13c > 0.9*vdd))'
.meas tran ok14 param='((v14a < 0.1*vdd) + (v14a > 0.9*vdd)) * ((v14b < 0.1*vdd) + (v14b > 0.9*vdd)) * ((v14c < 0.1*vdd) + (v14c > 0.9*vdd))'
.meas tran ok15 param='((v15a < 0.1*vdd) + (v15a > 0.9*vdd)) * ((v15b < 0.1*vdd) + (v15b > 0.9*vdd)) * ((v15c < 0.1*vdd) + (v15c > 0.9*vdd))'

* UNDECIDED EVALUATION
* Cycle 19 at zero input: the output latch's sense pair turns what the StrongARM leaves into a bit,
* so dout may move, but it must stand at a rail late in the cycle (the last read is 1 ns after the
* edge, where the residual bench reads).
.meas tran v19a find v(dout) at=16.245n
.meas tran v19b find v(dout) at=16.280n
.meas tran v19 find v(dout) at=16.315n
.meas tran settled param='((v19a < 0.1*vdd) + (v19a > 0.9*vdd)) * ((v19b < 0.1*vdd) + (v19b > 0.9*vdd)) * ((v19 < 0.1*vdd) + (v19 > 0.9*vdd))'
.meas tran dout_valid param='ok12 * ok13 * ok14 * ok15 * settled'
.meas tran db_dout_12 param='v12c'
.meas tran db_dout_13 param='v13c'
.meas tran db_dout_14 param='v14c'
.meas tran db_dout_15 param='v15c'

* POWER AND CLOCK LOAD
* Supply power of each block over cycles 2-5; clk pin charge over one rising edge over vdd.
.meas tran isa avg i(Vsa) from=1.715n to=4.915n
.meas tran isr avg i(Vsr) from=1.715n to=4.915n
.meas tran sa_power_uw param='isa*vdd*1e6'
.meas tran sr_power_uw param='isr*vdd*1e6'
.meas tran qclk integ i(Vck) from=3.25n to=3.6n
.meas tran clk_pin_ff param='qclk/vdd*1e15'
.end
