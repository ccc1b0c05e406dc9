mismatch: replica drop at codes 0 and 31, and a ring stage's tail current at every code
.include ../cells/vco.spice
* the stage copy needs delay_cell also once vco_core is extracted flat
.include ../cells/delay_cell.spice
.param code=0 vd=0 vcm=0.7 dvdd=0
.include vco_harness.inc

ven ens 0 {vdd}
ren ens en 1k

* stage copy for the tail current
* it hangs on the ring outputs, which the operating point holds at the
* balanced level, so its tail sits at the ring's tail voltage, and its supply
* current is a ring stage's whole tail current at zero control, coarse and fine
vstage vdd stage_supply 0
xstage stage_supply 0 xdut.ringp xdut.ringn stagep stagen xdut.vbn xdut.vbf xdut.xcore.vbp xdut.cut2 xdut.cut3 xdut.cut4 delay_cell

.control
echo "* stage tail current at each code, uA" > mismatch_tails.txt
let runs = 0
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let tail = 1e6 * i(vstage)
  echo "code$&code = $&tail" >> mismatch_tails.txt
  if code = 0 | code = 31
    let drop = 1000 * (v(vdd) - v(xdut.xcore.rep))
    echo "drop_mv = $&drop"
  end
  let runs = runs + 1
  let code = code + 1
end
echo "simulations = $&runs"
.endc
.end
