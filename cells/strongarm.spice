* strongarm: clocked StrongARM latch with its own clock buffer; the slicer's decision stage.
* Ports: op on  differential input from the preamp loads (common mode about 0.89 V at tt,
*               0.76 V at ss_cold, 0.73 V at ss_hot)
*        clk    slicer clock; the latch evaluates while clk is high and precharges while it is
*               low; the pin sees one inverter (about 6 fF)
*        lp ln  outputs, both precharged to vdd while clk is low; in evaluation the output on
*               the side of the higher input falls (ln falls when v(op) > v(on))
*        vdd vss
* Budget (architecture, R5): offset sigma <= 12 mV; about 6 fF input per side; resolves 1 mV
* within the 400 ps clock-high phase at ss_cold and ss_hot; <= 0.3 mW at 1.25 GHz.
* benches/latch_block.sp (with cells/srlatch.spice, 1.9 kohm source, 0.78 V common mode, 40 mV at
* the latch; signoff sim on commit dc7e701): clk to dout 292 ps tt, 450 ss_cold, 462 ss_hot, 202
* ff_cold, 222 ff_hot; +/-1 mV resolved at tt and ff, not at ss_cold or ss_hot. Whole slicer
* (delay bench, sign-off run 1624b78): 284 ps tt, 449 ss_cold, 477 ss_hot. Misses R5 at ss.
* The kit's lv devices show a strong reverse short-channel effect: at ss, -40 C the NMOS
* constant-current Vt is 0.50 V at L = 0.13 um, 0.42 at 0.2, 0.38 at 0.3 (PMOS 0.51, 0.48, 0.46).
.subckt strongarm op on clk lp ln vdd vss
* clock buffer: two inverters, fan-out ~2 then ~3; 89 -> ~70 ps clk to ck at ss_cold
XMbn1 ckb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; with XMbp1 about 6 fF on the clk pin
XMbp1 ckb clk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     ; 1.5x the NMOS: balanced edges, so the precharge starts on time
XMbn2 ck ckb vss vss sg13_lv_nmos w=4u l=0.13u ng=4      ; drives the tail and four precharges (~25 fF)
XMbp2 ck ckb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4      ; sharp rising ck edge at ss, where the tail turns on
* tail switch
XMt tail ck vss vss sg13_lv_nmos w=8u l=0.13u ng=4       ; 2x the first cut: tail at ~20 mV during regeneration; -15 ps at ss_cold
* input pair: op steers dn (under ln), on steers dp (under lp)
XM1 dn op tail vss sg13_lv_nmos w=3u l=0.2u ng=2         ; W.L = 0.6 um2 (7 mV sigma); L = 0.2 um for its lower Vt at the 0.73-0.76 V common mode
XM2 dp on tail vss sg13_lv_nmos w=3u l=0.2u ng=2         ; twin of XM1
* cross-coupled NMOS pair
XM3 ln lp dn vss sg13_lv_nmos w=2u l=0.3u ng=2           ; L = 0.3 um: Vt 45 mV under L = 0.2 at ss_cold; ~20 ps faster at 40 mV
XM4 lp ln dp vss sg13_lv_nmos w=2u l=0.3u ng=2           ; twin of XM3
* cross-coupled PMOS pair
XM5 ln lp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2         ; min L: longer L (lower Vt) cost more in capacitance than it gave (0.2 and 0.3 um slower)
XM6 lp ln vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2         ; twin of XM5
* precharge: outputs and the input-pair drains to vdd while ck is low
XM7 ln ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; 1 um left memory; 2 um restores a 40 mV decision to ~1 mV
XM8 lp ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; twin of XM7
XM9 dn ck vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1       ; resets dn; leaving dn/dp unprecharged gained only 12 ps
XM10 dp ck vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1      ; twin of XM9
* estimated wire loads (estimates, pre-layout)
Cw_ck ck vss 3f        ; estimate: clock spine to the tail and the four precharges
Cw_lp lp vss 2f        ; estimate: output wire to the SR latch
Cw_ln ln vss 2f        ; estimate: twin of Cw_lp
Cw_dp dp vss 0.5f      ; estimate: short local node
Cw_dn dn vss 0.5f      ; estimate: twin of Cw_dp
.ends strongarm
