latch_block: StrongARM latch and SR output latch, delay at 40 mV and resolution at 1 mV
* The latch's inputs come from the preamp's loads: 1.9 kohm per side with the preamp's own
* output capacitance, at the lowest common mode that the preamp gives (0.78 V at ss_cold).
* Clock 1.25 GHz through 50 ohm with 30 ps edges; the latch evaluates while clk is high.
* Cycles 0-5: +40 mV, -40 mV alternating; cycles 6-11: +1 mV, -1 mV alternating.
* Figures: lat_delay_ps  clk 50 % to dout 50 %, worse of the rising (cycle 4) and falling
*                        (cycle 5) edge at 40 mV
*          resolves      1 when dout is 1, 0, 1, 0 at the end of cycles 8 to 11 (1 mV), else 0
*          sa_power_uw, sr_power_uw  average supply power of each block over cycles 2-5
* Models, temperature, vdd and the cells come from the caller.
.param vicm = 0.78
.param rpre = 1.9k
.param cpre = 20f

* supplies: one per block so their power can be read apart
Vdd vdd 0 {vdd}
Vsa vdd vdd_sa 0
Vsr vdd vdd_sr 0

* clock: 50 ohm source, 30 ps edges, 50 % rising crossing at 115 ps + k * 800 ps
Vclk clks 0 pulse(0 {vdd} 100p 30p 30p 370p 800p)
Rclk clks clk 50

* data: sign + in even cycles, - in odd ones, changing 300 ps before each rising edge;
* amplitude 40 mV until 4.6 ns, then 1 mV
Vsq sq 0 pulse(1 -1 615p 30p 30p 770p 1600p)
Vamp amp 0 pwl(0 0.04 4.6n 0.04 4.63n 0.001)
Bp opsrc 0 v = vicm + 0.5*v(amp)*v(sq)
Bn onsrc 0 v = vicm - 0.5*v(amp)*v(sq)
Rpp opsrc op {rpre}
Rpn onsrc on {rpre}
Cpp op 0 {cpre}
Cpn on 0 {cpre}

Xsa op on clk lp ln vdd_sa 0 strongarm
Xsr lp ln dout vdd_sr 0 srlatch
Cload dout 0 10f

* start with dout = 0 (q low, qb high)
.ic v(xsr.q)=0 v(xsr.qb)={vdd}

.tran 1p 9.7n

.meas tran d_rise trig v(clk) val={vdd/2} rise=1 td=3.2n targ v(dout) val={vdd/2} rise=1 td=3.2n
.meas tran d_fall trig v(clk) val={vdd/2} rise=1 td=4.0n targ v(dout) val={vdd/2} fall=1 td=4.0n
.meas tran lat_delay_ps param='max(d_rise, d_fall)*1e12'
.meas tran b8 find v(dout) at=7.215n
.meas tran b9 find v(dout) at=8.015n
.meas tran b10 find v(dout) at=8.815n
.meas tran b11 find v(dout) at=9.615n
.meas tran resolves param='(b8 > vdd/2) * (b9 < vdd/2) * (b10 > vdd/2) * (b11 < vdd/2)'
.meas tran isa avg i(Vsa) from=1.715n to=4.915n
.meas tran isr avg i(Vsr) from=1.715n to=4.915n
.meas tran sa_power_uw param='isa*vdd*1e6'
.meas tran sr_power_uw param='isr*vdd*1e6'
.end
