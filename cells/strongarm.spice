.subckt strongarm op on clk lp ln vdd vss

* CLOCK STAGE
XMin x clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2           ; pulls x down fast: ck rises one gate later
XMip x clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMd1n c1 x vss vss sg13_lv_nmos w=3u l=0.13u ng=2         ; delay chain, skewed for the edge that ends the evaluation; sized with the drawn wiring on x, c1 and xd
XMd1p c1 x vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMd2n xd c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd2p xd c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          ; a weak driver here let ck couple into xd

* STRETCH GATE
* ck = nand(x, xd): it rises with clk and falls only once the delayed copy has fallen too, so the
* evaluation outlasts the clk pin's high phase by the chain's delay.
XMgp1 ck x vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4          ; rising ck: tail, four precharges and wire
XMgp2 ck xd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; only holds ck high through the stretch
XMgn1 ck xd ckm vss sg13_lv_nmos w=4u l=0.13u ng=4          ; xd on top: ckm is already low when xd arrives
XMgn2 ckm x vss vss sg13_lv_nmos w=4u l=0.13u ng=4

* TAIL
XMt tail ck vss vss sg13_lv_nmos w=10u l=0.13u ng=4         ; wider cost more in ck's edge than it gave

* INPUT PAIR
XM1 dn op tail vss sg13_lv_nmos w=4.5u l=0.13u ng=2         ; W.L 0.59 um2 keeps the input inside the preamp's load budget; minimum L for gm
XM2 dp on tail vss sg13_lv_nmos w=4.5u l=0.13u ng=2

* CROSS-COUPLED PAIRS
XM3 ln lp dn vss sg13_lv_nmos w=2u l=0.2u ng=2              ; L = 0.2 um for its lower Vt
XM4 lp ln dp vss sg13_lv_nmos w=2u l=0.2u ng=2
XM5 ln lp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2          ; small: lp and ln fall faster; wider was slower at ss
XM6 lp ln vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2

* PRECHARGE
XM7 ln ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1            ; restores lp and ln in the shortened low phase
XM8 lp ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM9 dn ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1          ; partial reset of dn and dp: less to discharge before the cross pair starts
XM10 dp ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends strongarm
