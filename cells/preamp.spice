.subckt preamp gp gn op on vbn vbp vdd vss
* INPUT PAIR
XM1A dn gp tail vss sg13_lv_nmos w=14u l=0.13u ng=7    ; A B B A, two instances a side so a length error averages; 14 um for gain at ff and 1.08 V
XM2A dp gn tail vss sg13_lv_nmos w=14u l=0.13u ng=7    ; L 0.13 um: its higher Vt leaves the pair room under the cascodes at ss_hot
XM2B dp gn tail vss sg13_lv_nmos w=14u l=0.13u ng=7
XM1B dn gp tail vss sg13_lv_nmos w=14u l=0.13u ng=7

* CASCODES
* Gates on vdd: no bias line is needed, and the pair's gate-drain capacitance no longer sees the
* stage's gain at the inputs.
XMCP op vdd dp vss sg13_lv_nmos w=14u l=0.13u ng=7     ; L 0.13 um: its Vt keeps it saturated at ff_hot
XMCN on vdd dn vss sg13_lv_nmos w=14u l=0.13u ng=7

* LOADS
XRLP vdd op vss rppd w=2u l=9.7u                        ; w 2 um for matching
XRLN vdd on vss rppd w=2u l=9.7u

* SOURCES
XMSP op vbp vdd vdd sg13_lv_pmos w=9.6u l=0.16u ng=4   ; 60 uA: the DAC's mid-code current and a little more
XMSN on vbp vdd vdd sg13_lv_pmos w=9.6u l=0.16u ng=4

* TAIL
XMT tail vbn vss vss sg13_lv_nmos w=224u l=0.5u ng=56   ; 56 fingers of the bias diode's unit, L as the diode
.ends preamp
