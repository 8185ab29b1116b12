.subckt strongarm op on clk lp ln vdd vss

* CLOCK STAGE
XMin x clk vss vss sg13_lv_nmos w=9u l=0.13u ng=4           ; pulls x down fast: ck rises one gate later
XMip x clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2           ; in step with XMin, or x rises late and the stretch eats the precharge
XMd1n c1 x vss vss sg13_lv_nmos w=3u l=0.13u ng=2         ; delay chain, skewed for the edge that ends the evaluation; sized with the drawn wiring on x, c1 and xd
XMd1p c1 x vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1
XMd2n xd c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd2p xd c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          ; a weak driver here let ck couple into xd

* STRETCH GATE
* ck = nand(x, xd): it rises with clk and falls only once the delayed copy has fallen too, so the
* evaluation outlasts the clk pin's high phase by the chain's delay.
XMgp1 ck x vdd vdd sg13_lv_pmos w=15u l=0.13u ng=4          ; its rising ck into the tail and four precharges sets the split
XMgp2 ck xd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; only holds ck high through the stretch
XMgn1 ck xd ckm vss sg13_lv_nmos w=4u l=0.13u ng=4          ; xd on top: ckm is already low when xd arrives
XMgn2 ckm x vss vss sg13_lv_nmos w=4u l=0.13u ng=4

* TAIL
XMt tail ck vss vss sg13_lv_nmos w=12u l=0.13u ng=4         ; sized with XMgp1: a wider tail pays only while ck's edge keeps up

* INPUT PAIR
XM1 dn op tail vss sg13_lv_nmos w=5.2u l=0.13u ng=2         ; wider costs preamp bandwidth; minimum L, since a longer pair of the same area was slower
XM2 dp on tail vss sg13_lv_nmos w=5.2u l=0.13u ng=2

* CROSS-COUPLED PAIRS
XM3 ln lp dn vss sg13_lv_nmos w=2u l=0.2u ng=2              ; L = 0.2 um for its lower Vt
XM4 lp ln dp vss sg13_lv_nmos w=2u l=0.2u ng=2
XM5 ln lp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2          ; small: lp and ln fall faster; wider was slower at ss
XM6 lp ln vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=2

* PRECHARGE
XM7 ln ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1            ; restores lp and ln in the shortened low phase
XM8 lp ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* A weaker reset of dn and dp (0.3 um) was faster, but on a 1.25 GHz clock it left the side
* that had fallen low at the next edge, so each decision ran against the last one.
XM9 dn ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM10 dp ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends strongarm
