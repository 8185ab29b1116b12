.subckt bias ibias vbn vbp vbu vbc vdd vss
* DAC UNIT REFERENCE
XU ibias ibias vss vss sg13_lv_nmos w=39u l=8u ng=13      ; thirteen DAC units as fingers carry the 20 uA
XRFU ibias vbu vss rppd w=1u l=4u                     ; ~1 kohm: keeps switching kickback off the ibias pin

* TAIL REFERENCE
XUT pm vbu vss vss sg13_lv_nmos w=39u l=8u ng=13      ; thirteen units again: 20 uA
XMP1 pm pm vdd vdd sg13_lv_pmos w=24u l=1u ng=12
XMP2 nd pm vdd vdd sg13_lv_pmos w=24u l=1u ng=12
XMN0 nd nd vss vss sg13_lv_nmos w=8u l=0.5u ng=2         ; tail unit 4u/0.5u, two fingers carry the 20 uA
XRFN nd vbn vss rppd w=1u l=38u                          ; ~10 kohm into the tail's gate: noise and kickback

* SOURCE REFERENCE
XMN1 pref nd vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMP0 pref pref vdd vdd sg13_lv_pmos w=3.2u l=0.16u ng=1   ; 4/3 of a source finger: 15 uA a finger, low Vdsat at ff_hot
XRFP pref vbp vss rppd w=1u l=19u

* CASCODE BIAS
* The cascodes' sources sit near r, a unit's Vgs at 2.6 times its current, so the units stay
* saturated when one cascode carries the whole DAC (codes 0 and 63).
XMP3 vbc pm vdd vdd sg13_lv_pmos w=24u l=1u ng=12
XMCR vbc vbc r vss sg13_lv_nmos w=0.54u l=0.2u ng=1       ; a cascode's current density at 100 uA
XMCB r r vss vss sg13_lv_nmos w=15u l=8u ng=5             ; five units' width

* WIRE LOADS (ESTIMATES)
Cw_vbn vbn vss 5f
Cw_vbp vbp vss 5f
Cw_vbu vbu vss 10f
Cw_vbc vbc vss 5f
.ends bias
