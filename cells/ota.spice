.subckt ota vdd vss inp inn vbc out

* pair
xm1 mir inp src vss sg13_lv_nmos w=4u l=1u ng=2 ; long for offset, which adds straight to the drop error
xm2 out inn src vss sg13_lv_nmos w=4u l=1u ng=2 ; as xm1

* mirror load
xm3 mir mir vdd vdd sg13_lv_pmos w=2u l=1u ; vsg near 0.55 V keeps the pair saturated at ss_cold
xm4 out mir vdd vdd sg13_lv_pmos w=2u l=1u ; as xm3

* tail
xm5 src vbc vss vss sg13_lv_nmos w=2u l=1u ; one bias unit, 5 uA

* compensation
xcc cz vdd cap_cmim w=30u l=30u ; 1.35 pF, bottom plate on vdd, sets the dominant pole at vbp and holds the load vsg when vdd moves
* the weak replica diode puts a pole near 30 MHz on the replica node at ss_cold, so a
* series resistor adds a zero there, 1.35 pF alone left 30 deg at code 31
xrz out cz vss rppd w=0.5u l=7u b=0 ; about 3.7 kohm, zero near 32 MHz
.ends ota
