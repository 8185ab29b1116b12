* strongarm: clocked StrongARM latch with its own clock buffer; the slicer's decision stage.
* Ports: op on  differential input from the preamp loads (common mode about 0.93 V at tt,
*               0.78 V at ss_cold)
*        clk    slicer clock; the latch evaluates while clk is high and precharges while it is
*               low; the pin sees one small inverter
*        lp ln  outputs, both precharged to vdd while clk is low; in evaluation the output on
*               the side of the higher input falls: v(lp) > v(ln) once resolved when
*               v(op) > v(on) (ln falls), v(ln) > v(lp) when v(op) < v(on) (lp falls)
*        vdd vss
* Budget (architecture, R5): offset sigma <= 12 mV; about 6 fF input per side; resolves 1 mV
* within the 400 ps clock-high phase at ss_cold and ss_hot; <= 160 ps clk to lp/ln at 40 mV
* at tt; <= 0.3 mW at 1.25 GHz.
* Sizing notes: the kit's lv NMOS has a strong reverse short-channel effect (Vt 0.45 V at
* L = 0.13 um, 0.38 V at 0.2 um, tt), so the devices that work near mid-rail (input pair,
* NMOS cross pair) use L = 0.2 um. Where both outputs sit at the metastable point (about
* 0.5 V) every cross-coupled device is near threshold at 1.08 V; the cross pairs are wide
* so that their gm, not the fixed output load, sets the regeneration time.
.subckt strongarm op on clk lp ln vdd vss
* clock buffer: two inverters; only the first loads the clk pin
XMbn1 ckb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; with XMbp1 about 3 fF on the clk pin
XMbp1 ckb clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; 1.5x the NMOS: ckb rises fast enough to start the precharge early
XMbn2 ck ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=2      ; ends the evaluation and starts the precharge
XMbp2 ck ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2      ; fan-out ~2 into about 15 fF (tail, four precharges, wire)
* tail switch
XMt tail ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2       ; full gate drive; tens of mV at the pair's peak current
* input pair: op steers dn (under ln), on steers dp (under lp)
XM1 dn op tail vss sg13_lv_nmos w=3u l=0.2u ng=2         ; W.L = 0.6 um2: 7.1 mV sigma for the pair; L = 0.2 um for its lower Vt at the 0.78 V common mode
XM2 dp on tail vss sg13_lv_nmos w=3u l=0.2u ng=2         ; twin of XM1
* cross-coupled NMOS pair
XM3 ln lp dn vss sg13_lv_nmos w=2u l=0.2u ng=2           ; L = 0.2 um: 70 mV lower Vt than min L; gm at the metastable point
XM4 lp ln dp vss sg13_lv_nmos w=2u l=0.2u ng=2           ; twin of XM3
* cross-coupled PMOS pair
XM5 ln lp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2         ; gm 0.29 mS at the metastable point (tt), close to the NMOS pair's 0.36 mS; restores the high output
XM6 lp ln vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2         ; twin of XM5
* precharge: outputs and the input-pair drains to vdd while ck is low
XM7 ln ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; leaves about 1 mV of a 40 mV decision on ln at ss_hot, none of a 1 mV one
XM8 lp ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; twin of XM7
XM9 dn ck vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1       ; resets dn, so no memory of the last decision stays there
XM10 dp ck vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1      ; twin of XM9
* estimated wire loads (estimates, pre-layout; they go when the block is drawn and extracted)
Cw_ck ck vss 3f        ; estimate: clock spine to the tail and the four precharges
Cw_lp lp vss 2f        ; estimate: output wire to the SR latch
Cw_ln ln vss 2f        ; estimate: twin of Cw_lp
Cw_dp dp vss 0.5f      ; estimate: short local node
Cw_dn dn vss 0.5f      ; estimate: twin of Cw_dp
.ends strongarm
