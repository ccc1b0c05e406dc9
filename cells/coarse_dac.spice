.subckt coarse_dac vdd vss en iref b0 b1 b2 b3 b4 vbn vbc vbh cut2 cut3 cut4

* enable and bit gating
xinvp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; small static gates, load is a few switch gates
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnand0p cut0 b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand0q cut0 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand0n cut0 b0 mid0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand0m mid0 en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand1p cut1 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand1q cut1 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand1n cut1 b1 mid1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand1m mid1 en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand2p cut2 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand2q cut2 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand2n cut2 b2 mid2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand2m mid2 en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand3p cut3 b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand3q cut3 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand3n cut3 b3 mid3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand3m mid3 en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand4p cut4 b4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand4q cut4 en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnand4n cut4 b4 mid4 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnand4m mid4 en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* reference diode
xref iref iref vdd vdd sg13_lv_pmos w=14.4u l=2.5u ng=48 ; 48 units, w/l 6 puts its vsg near a running load's

* binary sources, unit w=0.3u l=2.5u
xfix dfix iref vdd vdd sg13_lv_pmos w=9.6u l=2.5u ng=32 ; 32 units, fixed part of the code range
xsrc0 dsrc0 iref vdd vdd sg13_lv_pmos w=0.3u l=2.5u ng=1 ; 1 unit
xsrc1 dsrc1 iref vdd vdd sg13_lv_pmos w=0.6u l=2.5u ng=2 ; 2 units
xsrc2 dsrc2 iref vdd vdd sg13_lv_pmos w=1.2u l=2.5u ng=4 ; 4 units
xsrc3 dsrc3 iref vdd vdd sg13_lv_pmos w=2.4u l=2.5u ng=8 ; 8 units
xsrc4 dsrc4 iref vdd vdd sg13_lv_pmos w=4.8u l=2.5u ng=16 ; 16 units

* drain switches
* the sources keep their gates on iref while cut, so only the small drain nodes
* have to recover when en rises
xswfix vbn enb dfix vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; long enough to leak well under an lsb at ff_hot
xsw0 vbn cut0 dsrc0 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsw1 vbn cut1 dsrc1 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsw2 vbn cut2 dsrc2 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xsw3 vbn cut3 dsrc3 vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; wider, 8 units pass through it
xsw4 vbn cut4 dsrc4 vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; wider, 16 units pass through it

* tail bias diode
xdn vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; 2 nb
xpdn vbn enb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ; long, low leakage while en = 1

* fixed bias for the ota
xsrcc dsrcc iref vdd vdd sg13_lv_pmos w=7.2u l=2.5u ng=24 ; 24 units, 5 ua
xswc vbc enb dsrcc vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; drain switch as xswfix
xdc vbc vbc vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 1 nb
xpdc vbc enb vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ; as xpdn

* hold bias, live only while disabled
xsrch dsrch iref vdd vdd sg13_lv_pmos w=7.2u l=2.5u ng=24 ; 24 units, 5 ua
xswh vbh en dsrch vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; drain switch, closed while disabled
xdh vbh vbh vss vss sg13_lv_nmos w=2u l=1u ng=1 ; 1 nb
xclh vbh en vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ; clamps the hold device off while running

* wire loads
xwref iref vss cparasitic c=3f
xwfix dfix vss cparasitic c=1f
xws0 dsrc0 vss cparasitic c=1f
xws1 dsrc1 vss cparasitic c=1f
xws2 dsrc2 vss cparasitic c=1f
xws3 dsrc3 vss cparasitic c=1f
xws4 dsrc4 vss cparasitic c=1f
xwn vbn vss cparasitic c=3f
xwc vbc vss cparasitic c=2f
xwh vbh vss cparasitic c=2f
xwenb enb vss cparasitic c=1f
.ends coarse_dac
