.subckt replica_cell vdd vss vbn vbf vbp rep

* quarter-scale loads
xdr rep rep vdd vdd sg13_lv_pmos w=1u l=0.4u ; diode half, a quarter of the ring's
xbr rep vbp vdd vdd sg13_lv_pmos w=3u l=0.4u ; biased half, a quarter of the ring's
xdo off off vdd vdd sg13_lv_pmos w=1u l=0.4u ; idle side, keeps the pair's off drain defined
xbo off vbp vdd vdd sg13_lv_pmos w=3u l=0.4u ; idle side

* pair switched fully
xmr rep vdd tail vss sg13_lv_nmos w=1u l=0.15u ; on side, gate at vdd, a quarter of the ring's pair
xmo off vss tail vss sg13_lv_nmos w=1u l=0.15u ; off side, gate at vss

* tails
xtc tail vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ; coarse tail, a quarter of the ring's 8 units
xtf tail vss vss vss sg13_lv_nmos w=2u l=1u ; fine tail held off, the replica never sees the fine current
.ends replica_cell
