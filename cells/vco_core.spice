.include delay_cell.spice
.include replica_cell.spice
.include ota.spice
.subckt vco_core vdd vss en vbn vbf vbc vbh vbr vsw outp outn cut2 cut3 cut4

* ring, one inversion at the first stage
x1 vdd vss outn outp a1p a1n vbn vbf vbp cut2 cut3 cut4 delay_cell
x2 vdd vss a1p a1n a2p a2n vbn vbf vbp cut2 cut3 cut4 delay_cell
x3 vdd vss a2p a2n a3p a3n vbn vbf vbp cut2 cut3 cut4 delay_cell
x4 vdd vss a3p a3n outp outn vbn vbf vbp cut2 cut3 cut4 delay_cell

* replica loop
xrep vdd vss vbn vbf vbp rep cut2 cut3 cut4 replica_cell
xamp vdd vss rep vsw vbc vbp ota

* disabled state
xpre vbp en vbr vdd sg13_lv_pmos w=1u l=0.5u ; presets vbp to the reference diode level while en is low
xhold a1p vbh vss vss sg13_lv_nmos w=2u l=1u ; one bias unit, 5 uA pulls a1p toward the swing low level
.ends vco_core
