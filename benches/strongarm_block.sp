strongarm_block: StrongARM latch alone, clk to a 300 mV split of lp and ln at a 40 mV input
* The inputs come through the preamp's load resistance and output capacitance at 0.72 V, the
* lowest common mode that the preamp gives at the slow corners. Clock 1.25 GHz through 50 ohm
* with 30 ps edges; the input sign alternates each cycle, so both outputs are timed.
.param vicm = 0.72
.param vin = 0.04
.param rpre = 1.9k
.param cpre = 20f
.param csr = 3f

Vdd vdd 0 {vdd}

* clock: 50 % rising crossing at 115 ps + k * 800 ps
Vclk clks 0 pulse(0 {vdd} 100p 30p 30p 370p 800p)
Rclk clks clk 50

* data: + in even cycles, - in odd ones, changing 300 ps before each rising edge
Vop opsrc 0 pulse({vicm + vin/2} {vicm - vin/2} 615p 30p 30p 770p 1600p)
Von onsrc 0 pulse({vicm - vin/2} {vicm + vin/2} 615p 30p 30p 770p 1600p)
Rpp opsrc op {rpre}
Rpn onsrc on {rpre}
Cpp op 0 {cpre}
Cpn on 0 {cpre}

Xsa op on clk lp ln vdd 0 strongarm

* SR latch input and its wire, estimate
Clp lp 0 {csr}
Cln ln 0 {csr}

* split probe
Esplit split 0 lp ln 1

.tran 1p 4.9n

* cycle 4 (+, ln falls) and cycle 5 (-, lp falls)
.meas tran s_pos trig v(clk) val={vdd/2} rise=1 td=3.2n targ v(split) val=0.3 rise=1 td=3.2n
.meas tran s_neg trig v(clk) val={vdd/2} rise=1 td=4.0n targ v(split) val=-0.3 fall=1 td=4.0n
.meas tran split_ps param='max(s_pos, s_neg)*1e12'
.end
