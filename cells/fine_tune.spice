.subckt fine_tune vdd vss b0 b1 b2 b3 b4 vctrlp vctrln vbn vbf

* degenerated pair
xinp dp vctrlp sp vss sg13_lv_nmos w=18u l=1u ng=4 ; gm/id 25 at the code 0 tail keeps vgs low, so the tails stay saturated at ss_cold
xinn dn vctrln sn vss sg13_lv_nmos w=18u l=1u ng=4 ; as xinp

* switched degeneration
* the conductance is g_0 + g_u code, so the slope rises with the code: ff_hot trims at low codes
* and needs the lowest slope, ss_cold trims at high codes and needs the highest
xdeg sp sn vss rppd w=0.5u l=19.49u b=19 ; 205 kohm typical, g_0
xr0p sp m0 vss rppd w=0.5u l=19.19u b=45 ; 465 kohm, half of the 930 kohm bit 0 branch, g_u
xs0 m0 b0 n0 vss sg13_lv_nmos w=1u l=0.13u ; switch between the halves sits at the pair's common source level
xr0n n0 sn vss rppd w=0.5u l=19.19u b=45 ; as xr0p
xr1p sp m1 vss rppd w=0.5u l=19.21u b=22 ; 232 kohm, half of the bit 1 branch
xs1 m1 b1 n1 vss sg13_lv_nmos w=1u l=0.13u ; as xs0
xr1n n1 sn vss rppd w=0.5u l=19.21u b=22 ; as xr1p
xr2p sp m2 vss rppd w=0.5u l=20.15u b=10 ; 116 kohm, half of the bit 2 branch
xs2 m2 b2 n2 vss sg13_lv_nmos w=1u l=0.13u ; as xs0
xr2n n2 sn vss rppd w=0.5u l=20.15u b=10 ; as xr2p
xr3p sp m3 vss rppd w=0.5u l=18.47u b=5 ; 58 kohm, half of the bit 3 branch
xs3 m3 b3 n3 vss sg13_lv_nmos w=2u l=0.13u ; wider, its branch has a quarter of the bit 1 resistance
xr3n n3 sn vss rppd w=0.5u l=18.47u b=5 ; as xr3p
xr4p sp m4 vss rppd w=0.5u l=18.59u b=2 ; 29 kohm, half of the bit 4 branch
xs4 m4 b4 n4 vss sg13_lv_nmos w=4u l=0.13u ; as xs3
xr4n n4 sn vss rppd w=0.5u l=18.59u b=2 ; as xr4p

* split tails
* on the coded bias, so the quiescent fine current follows the code and the slope switch leaves it alone
xtailp sp vbn vss vss sg13_lv_nmos w=2.75u l=1u ng=2 ; 1.375 nb on the 2 nb tail diode, 11/64 of i_c a side
xtailn sn vbn vss vss sg13_lv_nmos w=2.75u l=1u ng=2 ; as xtailp

* floor legs
* current the pair cannot steer away, so the ring keeps 0.44 of i_c of unseen current with the
* control at either rail. Below about half of i_c the ss_cold ring's swing falls faster than its
* current, and its frequency folds back beyond the span
xflp dp vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 1 nb, 4/32 of i_c
xfln dn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1 ; as xflp, keeps the two sides equal

* coded floor legs
* on b2 to b4 with the ring's diode fingers, binary so that a carry never lowers the floor
xflp2 dp vbn fp2 vss sg13_lv_nmos w=0.15u l=2u ng=1 ; 1 unit, 0.15/32 of i_c, long because the width is at its minimum
xflp3 dp vbn fp3 vss sg13_lv_nmos w=0.15u l=1u ng=1 ; 2 units
xflp4 dp vbn fp4 vss sg13_lv_nmos w=0.3u l=1u ng=1 ; 4 units
xfln2 dn vbn fn2 vss sg13_lv_nmos w=0.15u l=2u ng=1 ; as xflp2
xfln3 dn vbn fn3 vss sg13_lv_nmos w=0.15u l=1u ng=1 ; as xflp3
xfln4 dn vbn fn4 vss sg13_lv_nmos w=0.3u l=1u ng=1 ; as xflp4
xsfp2 fp2 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; source switch, on with b2, under a uA through it
xsfp3 fp3 b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xsfp2
xsfp4 fp4 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xsfp2, wider for four units
xsfn2 fn2 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xsfp2
xsfn3 fn3 b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; as xsfp3
xsfn4 fn4 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as xsfp4

* creep pair
* a small pair on a 2.2 mohm rhigh that stays linear far beyond the span, so the fine current
* keeps rising where the main pair is fully steered and the loop's sign holds at the rails
xcrp dp vctrlp cp vss sg13_lv_nmos w=2u l=1u ; small, its gm hardly adds to the rhigh
xcrn dn vctrln cn vss sg13_lv_nmos w=2u l=1u ; as xcrp
xrcr cp cn vss rhigh w=0.5u l=20u b=35 ; about 2.2 mohm, 1.6 ua/v a stage
xctp cp vbn vss vss sg13_lv_nmos w=0.5u l=2u ; 1/8 nb, i_c/64, linear to about 1 V at code 0 with the rhigh
xctn cn vbn vss vss sg13_lv_nmos w=0.5u l=2u ; as xctp

* pmos loads, unit w=4u l=2u against channel-length modulation
xldp dp dp vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; 8 units
xldn dn dn vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ; 8 units, matches the other side
xmir vbf dp vdd vdd sg13_lv_pmos w=28u l=2u ng=7 ; 7/8 of a side, so each ring stage carries 3.5 times the dp current

* fine tail bias diode
xdf vbf vbf vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 1 nb

* wire loads
xwsp sp vss cparasitic c=4f
xwsn sn vss cparasitic c=4f
xwdp dp vss cparasitic c=2f
xwdn dn vss cparasitic c=1f
xwbf vbf vss cparasitic c=2f
.ends fine_tune
