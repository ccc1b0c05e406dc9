.include coarse_dac.spice
.include fine_tune.spice
.include vco_core.spice
.include out_buffer.spice
.subckt vco vdd vss en iref vsw b0 b1 b2 b3 b4 vctrlp vctrln out

xdac vdd vss en iref b0 b1 b2 b3 b4 vbn vbc vbh cut2 cut3 cut4 coarse_dac
xfine vdd vss b0 b1 b2 b3 b4 vctrlp vctrln vbn vbf fine_tune
xcore vdd vss en vbn vbf vbc vbh iref vsw ringp ringn cut2 cut3 cut4 vco_core
xbuf vdd vss en ringp ringn out out_buffer

* wire loads between blocks
xwbn vbn vss cparasitic c=8f
xwbf vbf vss cparasitic c=8f
xwbc vbc vss cparasitic c=6f
xwbh vbh vss cparasitic c=3f
xwrf iref vss cparasitic c=5f
xwrp ringp vss cparasitic c=3f
xwrn ringn vss cparasitic c=3f
xwc2 cut2 vss cparasitic c=8f ; from the dac to the core, as vbn
xwc3 cut3 vss cparasitic c=8f
xwc4 cut4 vss cparasitic c=8f
.ends vco
