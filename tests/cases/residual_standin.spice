* residual_standin: behavioural stand-in of slicer_analog for the residual bench's tests.
* Test decks only (B-sources and XSPICE); not part of the IP.
*
* Vos(c, h) = sa_vos0 + sum_k sa_wk * b_k + sa_a45 * b4 * b5 + sa_wh * h + memory,
* with b_k the trim bits and h the rounding cell (levels 0/vdd read against vdd). The b4*b5
* term makes the DAC non-linear: the weight of bit 4 measured from code 32 is sa_w4 + sa_a45.
* memory = sa_m1 when dout is 1, sa_m0 when dout is 0 (the stored bit of the output latch).
* dout = 1 at a rising clk edge when vin + Vos > 0, with vin filtered by a 70 ps pole (the
* preamplifier); dout follows 150 ps after the edge with 30 ps edges and holds to the next one.
* Parameters are .param values that the test sets before including this file.

.subckt slicer_analog inp inn clk ibias iso short half t0 t1 t2 t3 t4 t5 dout vdd vss
rib ibias vss 10k
riso iso vss 1meg
rsh short vss 1meg
* preamplifier pole, 70 ps
bpre pre0 vss v = v(inp) - v(inn)
rpre pre0 pre 1k
cpre pre vss 70f
* offset from the code
bvos vos vss v = sa_vos0
+ + sa_w0*v(t0)/v(vdd) + sa_w1*v(t1)/v(vdd) + sa_w2*v(t2)/v(vdd)
+ + sa_w3*v(t3)/v(vdd) + sa_w4*v(t4)/v(vdd) + sa_w5*v(t5)/v(vdd)
+ + sa_a45*(v(t4)/v(vdd))*(v(t5)/v(vdd)) + sa_wh*v(half)/v(vdd)
+ + (v(dout) > 0.5*v(vdd) ? sa_m1 : sa_m0)
bcmp cmp vss v = v(pre) + v(vos)
acmp [cmp] [dcmp] sa_cmp
.model sa_cmp adc_bridge in_low=-1n in_high=1n rise_delay=1p fall_delay=1p
aclk [clk] [dclkin] sa_clk
.model sa_clk adc_bridge in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p
aff dcmp dclkin null null dq null sa_ff
.model sa_ff d_dff clk_delay=150p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
aout [dq] [dout0] sa_out
.model sa_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
rout dout0 dout 100
.ends slicer_analog
