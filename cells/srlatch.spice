.subckt srlatch lp ln dout vdd vss

* INPUT INVERTERS
* Their threshold sits below the level where an undecided StrongARM leaves both outputs, at every
* corner, so only a decided evaluation moves lpb or lnb. A higher threshold tripped both sides at
* once and put dout at a mid level.
XMi1n lpb lp vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1        ; strong NMOS, L = 0.2 um for its lower Vt: low threshold
XMi1p lpb lp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMi2n lnb ln vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1
XMi2p lnb ln vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* ACTIVE-LOW COPIES
XMi3n rb lpb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMi3p rb lpb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1        ; weak: it only restores rb in the precharge
XMi4n sb lnb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMi4p sb lnb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1

* LATCH
* q follows dout and qb its complement, and dout only ever follows the pair, so a late decision
* can't leave dout and the stored bit apart. Each side is set from both ends (qb pulled down by
* lnb and q pulled up by sb when ln falls).
XMsn qb lnb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1        ; set: overrides the holding pair
XMsp q sb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1           ; wide: the set must win over the holding pair from both ends
XMrn q lpb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1         ; reset
XMrp qb rb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMhn1 q qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1        ; holding pair: a minimum one stayed metastable for over 1 ns after a late set pulse at ss_hot
XMhp1 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhn2 qb q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMhp2 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* OUTPUT
XMon dout qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1         ; dout carries about 11 fF
XMop dout qb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1

* LOAD DUMMY
* Gate twin of the output inverter on q, so that both latch nodes, and through them lp and ln,
* see the same load whichever bit is stored.
XMdn vss q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMdp vdd q vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1

* WIRE LOADS (ESTIMATES)
Cw_q q vss 0.5f
Cw_qb qb vss 0.5f
Cw_dout dout vss 1f
.ends srlatch
