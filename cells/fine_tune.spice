.subckt fine_tune vdd vss vctrlp vctrln vbn vbf

* degenerated pair
xinp dp vctrlp sp vss sg13_lv_nmos w=20u l=1u ng=4 ; w/l 20 keeps vgs low so the tails stay saturated at ss_cold
xinn dn vctrln sn vss sg13_lv_nmos w=20u l=1u ng=4 ; as xinp
xdeg sp sn vss rppd w=0.5u l=20.5u b=9 ; 107 kohm typical, with 2/gm sets the fine slope, steeper lets the ff_hot frequency at +0.25 V fall with the code

* split tails
* on the coded bias, so the fine current grows with the code. That keeps the stage gain up at
* ss_cold high codes, where v_d = -0.25 V would otherwise leave the balance close to vdd, and keeps
* the fine share low enough at ff_hot low codes that the frequency still rises with the code
xtailp sp vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 1 nb on the 2 nb tail diode, 3.3 to 6.6 ua over the codes
xtailn sn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; as xtailp

* pmos loads, unit w=4u l=2u against channel-length modulation
xldp dp dp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; 4 units
xldn dn dn vdd vdd sg13_lv_pmos w=16u l=2u ng=4 ; 4 units, matches the other side
xmir vbf dp vdd vdd sg13_lv_pmos w=28u l=2u ng=7 ; 7/4 of a side, about 33 ua and 60 ua/v per ring stage at code 13

* fine tail bias diode
xdf vbf vbf vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 1 nb

* wire loads
xwsp sp vss cparasitic c=2f
xwsn sn vss cparasitic c=2f
xwdp dp vss cparasitic c=2f
xwdn dn vss cparasitic c=1f
xwbf vbf vss cparasitic c=2f
.ends fine_tune
