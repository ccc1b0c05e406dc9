.subckt replica_cell vdd vss vbn vbf vbp rep cut2 cut3 cut4

* quarter-scale loads
xdr rep rep vdd vdd sg13_lv_pmos w=1u l=0.4u ; diode half, a quarter of the ring's
xbr rep vbp vdd vdd sg13_lv_pmos w=3u l=0.4u ; biased half, a quarter of the ring's
xdo off off vdd vdd sg13_lv_pmos w=1u l=0.4u ; idle side, keeps the pair's off drain defined
xbo off vbp vdd vdd sg13_lv_pmos w=3u l=0.4u ; idle side

* coded diode fingers, a quarter of the ring's
* the replica must follow the ring's diode law, or it holds the wrong drop
xdr2 rep rep sr2 vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ; a quarter of 0.4u/0.2u is under the minimum width, so l grows with w
xdr3 rep rep sr3 vdd sg13_lv_pmos w=0.2u l=0.2u ng=1 ; a quarter of xdp3
xdr4 rep rep sr4 vdd sg13_lv_pmos w=0.4u l=0.2u ng=1 ; a quarter of xdp4
xsr2 sr2 cut2 vdd vdd sg13_lv_pmos w=0.18u l=0.13u ng=1 ; a quarter of xsp2
xsr3 sr3 cut3 vdd vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 ; a quarter of xsp3
xsr4 sr4 cut4 vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 ; a quarter of xsp4

* pair switched fully
xmr rep vdd tail vss sg13_lv_nmos w=2u l=0.15u ; on side, gate at vdd, a quarter of the ring's pair
xmo off vss tail vss sg13_lv_nmos w=2u l=0.15u ; off side, gate at vss

* tails
xtc tail vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; coarse tail, a quarter of the ring's 8 units
xtf tail vss vss vss sg13_lv_nmos w=2u l=1u ; fine tail held off, the replica never sees the fine current
.ends replica_cell
