.subckt inshort inp inn gp gn iso short vdd vss
* CONTROL DRIVERS
* iso reaches the gates as an aligned pair (isot, isoc), two stages from the pin each: a true
* path of two inverters, and a complement path of an always-on pass gate and one inverter, with
* cross-coupled inverters pulling the two crossings together. Each injection dummy and its
* switch then change on the same edge, so their charges cancel at every corner.
XMA1P isoa iso vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMA1N isoa iso vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1
XMA2P isot isoa vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        ; drives ~40 fF of PMOS switch gates
XMA2N isot isoa vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMBP isob vss iso vdd sg13_lv_pmos w=0.7u l=0.13u ng=1          ; always-on pass gate: an inverter's delay
XMBN isob vdd iso vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMB2P isoc isob vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2        ; twin of XMA2P
XMB2N isoc isob vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMX1P isoc isot vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; aligner, half the final stage
XMX1N isoc isot vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMX2P isot isoc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMX2N isot isoc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2P shortb short vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI2N shortb short vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI3P shortt shortb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI3N shortt shortb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* SERIES SWITCHES
* Transmission gates, since an NMOS alone can't pass 0.8 V at 1.08 V; the PMOS carries the
* conduction at low supply.
XSP1 inp isot gp vdd sg13_lv_pmos w=16u l=0.13u ng=8           ; sets the input pole with the pair
XSN1 inp isoc gp vss sg13_lv_nmos w=4u l=0.13u ng=2            ; helps at high supply
XSP2 inn isot gn vdd sg13_lv_pmos w=16u l=0.13u ng=8
XSN2 inn isoc gn vss sg13_lv_nmos w=4u l=0.13u ng=2

* INJECTION DUMMIES
* Half a switch each, source and drain on the preamp gate, driven by the opposite control.
XDP1 gp isoc gp vdd sg13_lv_pmos w=8u l=0.13u ng=4
XDN1 gp isot gp vss sg13_lv_nmos w=1.7u l=0.13u ng=1           ; under half: its channel takes more than the switch leaves on gp at 1.32 V
XDP2 gn isoc gn vdd sg13_lv_pmos w=8u l=0.13u ng=4
XDN2 gn isot gn vss sg13_lv_nmos w=1.7u l=0.13u ng=1

* SHUNT SWITCH
XHP gp shortb gn vdd sg13_lv_pmos w=2u l=0.13u ng=1            ; a few kohm joins the gates within a cycle
XHN gp shortt gn vss sg13_lv_nmos w=1u l=0.13u ng=1

* WIRE LOADS (ESTIMATES)
Cw_gp gp vss 3f
Cw_gn gn vss 3f
Cw_isot isot vss 4f
Cw_isoc isoc vss 4f
.ends inshort
