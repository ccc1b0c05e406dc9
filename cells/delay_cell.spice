.subckt delay_cell vdd vss inp inn outp outn vbn vbf vbp cut2 cut3 cut4

* symmetric loads
xdp outn outn vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1 ; diode half, w/l 10 keeps its 450 mV current near half of i_c at ff_hot code 0
xbp outn vbp vdd vdd sg13_lv_pmos w=12u l=0.4u ng=3 ; biased half, 3x the diode so it carries i_c at ss_cold code 31 with vbp above 0.42 V
xdn outp outp vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1 ; as xdp
xbn outp vbp vdd vdd sg13_lv_pmos w=12u l=0.4u ng=3 ; as xbp

* coded diode fingers
* binary on b2 to b4, unit 0.4u at l=0.2u (w/l 2), so the diode goes from w/l 10 below code 4, where ff_hot
* trims, to 20 at codes 20 to 23, where ss_cold trims on the extracted core. 0.3u and 0.4u units at l=0.4u
* left the top segment of the ss_cold span at 63 and 65 mhz/v
xdp2 outn outn sp2 vdd sg13_lv_pmos w=0.4u l=0.2u ng=1 ; 1 unit
xdp3 outn outn sp3 vdd sg13_lv_pmos w=0.8u l=0.2u ng=1 ; 2 units
xdp4 outn outn sp4 vdd sg13_lv_pmos w=1.6u l=0.2u ng=1 ; 4 units
xdn2 outp outp sn2 vdd sg13_lv_pmos w=0.4u l=0.2u ng=1 ; as xdp2
xdn3 outp outp sn3 vdd sg13_lv_pmos w=0.8u l=0.2u ng=1 ; as xdp3
xdn4 outp outp sn4 vdd sg13_lv_pmos w=1.6u l=0.2u ng=1 ; as xdp4

* finger switches
* in the source, so a cut finger leaves only its drain and gate on the ring node
xsp2 sp2 cut2 vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 ; on while cut2 is low, 5.4x the finger's w/l keeps its drop small against the diode's
xsp3 sp3 cut3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ; as xsp2, for twice the finger
xsp4 sp4 cut4 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ; as xsp2, for four times the finger
xsn2 sn2 cut2 vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 ; as xsp2
xsn3 sn3 cut3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ; as xsp3
xsn4 sn4 cut4 vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=1 ; as xsp4

* pair
* its gate load sets the ring-node capacitance that centres the band, so the nodes carry no mim
xmp outn inp tail vss sg13_lv_nmos w=8u l=0.15u ng=4 ; wide for a low vgs, so the tail node stays above the tails' saturation at the top of the ss_cold span
xmn outp inn tail vss sg13_lv_nmos w=8u l=0.15u ng=4 ; as xmp

* tails
xtc tail vbn vss vss sg13_lv_nmos w=16u l=1u ng=8 ; coarse tail, 8 bias units, 4x the dac diode
xtf tail vbf vss vss sg13_lv_nmos w=8u l=1u ng=4 ; fine tail, 4 bias units, x_m = 4
.ends delay_cell
