* srlatch: holds the StrongARM's decision through the precharge and drives dout.
* Ports: lp ln  StrongARM outputs, both high in precharge; the one that falls sets the bit
*               (ln falls: dout = 1; lp falls: dout = 0)
*        dout   sliced bit, valid after the clock's rising edge, held through the precharge;
*               drives about 10 fF (bridge and wire)
*        vdd vss
* Matched input inverters with a lockout pair, a cross-coupled NAND2 SR latch (set from sb,
* reset from rb), and an output stage driven straight from the inputs: dout rises when sb falls
* and falls when lpb rises, one gate earlier on the falling edge than nand(sb, qb); a keeper
* from qb, cut off while either driver is on, holds dout through the precharge. lnb carries
* dummy gates equal to what lpb drives, so the loads of lp and ln, and the lockout pair's
* balance, don't depend on the side.
* Budget (architecture): <= 50 ps lp/ln to dout; holds dout through the precharge. Not measured
* on its own: benches/latch_block.sp gives clk to dout through the StrongARM and this latch.
.subckt srlatch lp ln dout vdd vss
* matched input inverters: high switching threshold (strong PMOS) so they trip while the falling
* output is still ~0.5 V; at ss_cold the 0.4/0.6 um pair tripped only near 0.1 V (~100 ps later)
XMi1n lpb lp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; small NMOS: raises the threshold; L = 0.13 um for its higher Vt
XMi1p lpb lp vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1    ; drives lpb (~5 fF) up quickly
XMi2n lnb ln vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; twin of XMi1n
XMi2p lnb ln vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1    ; twin of XMi1p
XMk1 lnb lpb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; lockout: lpb high holds lnb low; off in precharge
XMk2 lpb lnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; twin of XMk1
* second inverters: active-low reset (rb) and set (sb)
XMi3n rb lpb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1    ; skewed to pull rb down fast
XMi3p rb lpb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1    ; restores rb in precharge; 400 ps to do it
XMi4n sb lnb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1    ; twin of XMi3n
XMi4p sb lnb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1    ; twin of XMi3p
* cross-coupled NAND2 pair: q = nand(sb, qb), qb = nand(rb, q); keeps the bit for the keeper
XMa1p q sb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1      ; sets q when sb falls
XMa2p q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      ; holding device
XMa1n q sb qa vss sg13_lv_nmos w=1.5u l=0.13u ng=1       ; stack of two
XMa2n qa qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1     ; lower device of the stack
XMb1p qb rb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     ; twin of XMa1p: sets qb when rb falls
XMb2p qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      ; twin of XMa2p
XMb1n qb rb qbb vss sg13_lv_nmos w=1.5u l=0.13u ng=1     ; twin of XMa1n
XMb2n qbb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1     ; twin of XMa2n
* output stage: pull-up from sb (ln fell), pull-down from lpb (lp fell); both off in precharge
XMo1p dout sb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; dout (~11 fF) up one gate after sb falls
XMo1n dout lpb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1  ; dout down one gate after lpb rises (no rb, no qb on the way)
* keeper: inverter of qb, cut off while a driver above is on, so it never fights it
XMkp dout qb kp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; holds dout high through the precharge
XMkp2 kp lpb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; opens while lpb pulls dout down
XMkn dout qb kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; holds dout low through the precharge
XMkn2 kn sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; opens while sb pulls dout up
* dummies on lnb matching lpb's extra gates (XMo1n, XMkp2): without them the lockout pair
* favoured one side and 2 mV inputs were lost at ff_hot and tt
XMdm1 vss lnb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1   ; gate load twin of XMo1n
XMdm2 vdd lnb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; gate load twin of XMkp2
* estimated wire loads (estimates, pre-layout)
Cw_q q vss 0.5f        ; estimate: short latch node
Cw_qb qb vss 0.5f      ; estimate: short latch node
Cw_dout dout vss 1f    ; estimate: local output wire inside the cell
.ends srlatch
