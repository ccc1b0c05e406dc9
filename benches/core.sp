core: replica drop of vco_core alone at the lowest and highest tail current
.param itail=6.667u ifine=8.45u cut=1

vdd vdd 0 {vdd}

* tail bias diodes as in the dac and fine block
itn vdd vbn {itail}
xdn vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=2
itf vdd vbf {ifine}
xdf vbf vbf 0 0 sg13_lv_nmos w=2u l=1u ng=1
itc vdd vbc 5u
xdc vbc vbc 0 0 sg13_lv_nmos w=2u l=1u ng=1

* reference diode for the preset, hold bias off while running
iref vbr 0 10u
xref vbr vbr vdd vdd sg13_lv_pmos w=14.4u l=2.5u ng=48
rbh vbh 0 10k

* swing reference and enable
vswsrc vswsrc 0 {vdd-0.45}
rsw vswsrc vsw 10k
ven ens 0 {vdd}
ren ens en 1k

* coded diode fingers, cut at code 0 and all on at code 31
vcut2 cut2 0 {vdd*cut}
vcut3 cut3 0 {vdd*cut}
vcut4 cut4 0 {vdd*cut}

xdut vdd 0 en vbn vbf vbc vbh vbr vsw outp outn cut2 cut3 cut4 vco_core
cp outp 0 20f
cn outn 0 20f

* code 0 and code 31 tail currents, fine current at zero control
.control
let runs = 0
foreach point 0 1
  if $point = 0
    alterparam itail = 6.667u
    alterparam ifine = 8.45u
    alterparam cut = 1
  else
    alterparam itail = 13.125u
    alterparam ifine = 14.1u
    alterparam cut = 0
  end
  reset
  op
  let drop = 1000 * (v(vdd) - v(xdut.rep))
  echo "drop_mv = $&drop"
  let runs = runs + 1
end
echo "simulations = $&runs"
.endc
.end
