* srlatch: holds the StrongARM's decision through the precharge and drives dout.
* Ports: lp ln  StrongARM outputs, both high in precharge; the one that falls sets the bit
*               (ln falls: dout = 1; lp falls: dout = 0)
*        dout   sliced bit, valid after the clock's rising edge, held through the precharge;
*               drives about 10 fF (bridge and wire)
*        vdd vss
* lp and ln each see one inverter of a matched pair. In precharge both inverter outputs are
* low whatever the stored bit, so the StrongARM's loads, and so its threshold, don't depend
* on dout. Two small NMOS lock the pair out: the first inverter to rise holds the other low,
* so a deep common-mode dip of lp and ln can't trip both.
* Then a cross-coupled NAND2 SR latch (both inputs high holds) and an output NAND that
* repeats the set input: dout = nand(sb, qb) rises one gate after sb falls.
* Budget (architecture): <= 50 ps lp/ln to dout at tt.
.subckt srlatch lp ln dout vdd vss
* matched input inverters: switching threshold 0.61 V at tt, just above the StrongARM's
* metastable point (0.56 V at tt), so an inverter trips once its input leaves that point downwards
XMi1n lpb lp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1    ; small: about 1.5 fF on lp
XMi1p lpb lp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; 1.5x the NMOS: threshold 0.61 V at tt (dc sweep)
XMi2n lnb ln vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1    ; twin of XMi1n
XMi2p lnb ln vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; twin of XMi1p
XMk1 lnb lpb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; lockout: lpb high holds lnb low; off in precharge
XMk2 lpb lnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; twin of XMk1
* second inverters: active-low reset (rb) and set (sb)
XMi3n rb lpb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1    ; skewed to pull rb down fast (the edge that matters)
XMi3p rb lpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; restores rb in precharge; 400 ps to do it
XMi4n sb lnb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1    ; twin of XMi3n
XMi4p sb lnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; twin of XMi3p
* cross-coupled NAND2 pair: q = nand(sb, qb), qb = nand(rb, q)
XMa1p q sb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1      ; sets q when sb falls
XMa2p q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      ; holding device, small so it doesn't slow the reset
XMa1n q sb qa vss sg13_lv_nmos w=1.5u l=0.13u ng=1       ; stack of two at 1.5 um
XMa2n qa qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1     ; lower device of the stack
XMb1p qb rb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     ; twin of XMa1p: sets qb when rb falls
XMb2p qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      ; twin of XMa2p
XMb1n qb rb qbb vss sg13_lv_nmos w=1.5u l=0.13u ng=1     ; twin of XMa1n
XMb2n qbb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1     ; twin of XMa2n
* output NAND2: dout = nand(sb, qb) = q; rises straight from sb, falls when qb rises
XMo1p dout sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; pulls dout (about 11 fF) up ~55 ps after sb falls, at tt
XMo2p dout qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; holds dout high through the precharge
XMo1n dout qb don vss sg13_lv_nmos w=2u l=0.13u ng=1     ; qb arrives last on a falling dout, so it is next to the output
XMo2n don sb vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; lower device of the stack (sb is already high)
* estimated wire loads (estimates, pre-layout)
Cw_q q vss 0.5f        ; estimate: short latch node
Cw_qb qb vss 0.5f      ; estimate: short latch node
Cw_dout dout vss 1f    ; estimate: local output wire inside the cell
.ends srlatch
