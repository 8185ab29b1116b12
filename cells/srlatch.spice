.subckt srlatch lp ln dout vdd vss

* INPUT INVERTERS
* Their threshold sits below the level where an undecided StrongARM leaves both outputs, at every
* corner, so only a decided evaluation moves lpb or lnb. A higher threshold tripped both sides at
* once and put dout at a mid level.
XMi1n lpb lp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1        ; strong NMOS: low threshold; minimum L loads lp less than 0.2 um
XMi1p lpb lp vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1        ; 1.6 um let an undecided evaluation glitch dout at ff_hot
XMi2n lnb ln vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMi2p lnb ln vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1

* SENSE PAIR
* Cross-coupled inverters on lpb and lnb turn the small split that an undecided StrongARM leaves
* at the end of its evaluation into a set or a reset, so the stored bit is not kept inside a dead
* band. Their PMOS draw current through the input NMOS during the precharge.
XMbn1 lpb lnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; small: the PMOS regenerate up from the low undecided level; this only adds load
XMbp1 lpb lnb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1       ; 2.4u flipped the stored bit on an undecided cycle at ff_hot
XMbn2 lnb lpb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMbp2 lnb lpb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* MILLER NEUTRALIZATION
* PMOS twins of the input inverters' drain overlap, from each of lpb and lnb to the other side's
* input, so the sense pair's swing reaches lp and ln as common mode. Without them that kickback
* pushed the StrongARM against the sense pair's choice and left both at a balanced level. NMOS
* twins conduct in the precharge and carried the last bit into the next evaluation.
XMpa lpb ln lpb vdd sg13_lv_pmos w=2.9u l=0.13u ng=1        ; S and D tied: twice the input inverter's drain overlap (1.5u + 1.4u)
XMpb lnb lp lnb vdd sg13_lv_pmos w=2.9u l=0.13u ng=1

* ACTIVE-LOW COPIES
XMi3n rb lpb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMi3p rb lpb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1        ; weak: it only restores rb in the precharge
XMi4n sb lnb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMi4p sb lnb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* LATCH
* dout is the latch node q, set from both ends, so it can't disagree with the stored bit and no
* output inverter sits in its path. The rising dout comes through sb, the falling one straight
* from lpb.
XMsn qb lnb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1        ; small: keeps lnb light for sb
XMsp q sb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1           ; wide: carries dout's load against the holding pair
XMrn q lpb vss vss sg13_lv_nmos w=2u l=0.13u ng=1           ; wide: carries dout's load against the holding pair
XMrp qb rb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMhn1 q qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1        ; holding pair: a minimum one stayed metastable for over 1 ns after a late set pulse at ss_hot
XMhp1 q qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhn2 qb q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMhp2 qb q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* WIRE LOADS (ESTIMATES)
Cw_q q vss 1.5f
Cw_qb qb vss 0.5f
Rw_dout q dout 5                      ; dout's wire to the pin; q stays a node of its own
.ends srlatch
