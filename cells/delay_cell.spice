.subckt delay_cell vdd vss inp inn outp outn vbn vbf vbp

* symmetric loads
xdp outn outn vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1 ; diode half, w/l 10 keeps its 450 mV current near half of i_c at ff_hot code 0
xbp outn vbp vdd vdd sg13_lv_pmos w=12u l=0.4u ng=3 ; biased half, 3x the diode so it carries i_c at ss_cold code 31 with vbp above 0.42 V
xdn outp outp vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1 ; as xdp
xbn outp vbp vdd vdd sg13_lv_pmos w=12u l=0.4u ng=3 ; as xbp

* pair
xmp outn inp tail vss sg13_lv_nmos w=4u l=0.15u ng=2 ; short for gm/id, the ring needs gain where the load is nearly a diode at ff_hot
xmn outp inn tail vss sg13_lv_nmos w=4u l=0.15u ng=2 ; as xmp

* tails
xtc tail vbn vss vss sg13_lv_nmos w=16u l=1u ng=8 ; coarse tail, 8 bias units, 4x the dac diode
xtf tail vbf vss vss sg13_lv_nmos w=8u l=1u ng=4 ; fine tail, 4 bias units, x_m = 4

* node capacitance
* the short pair leaves the nodes light, so a mim on each output centres the band at tt
xcp outp vss cap_cmim w=2.2u l=2.2u ; 7.6 fF
xcn outn vss cap_cmim w=2.2u l=2.2u ; as xcp
.ends delay_cell
