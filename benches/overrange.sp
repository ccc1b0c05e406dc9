overrange: ring swing and frequency at fine controls well beyond the fine span
.include ../cells/vco.spice
.param code=0 vd=0 vcm=0.7 dvdd=0
.include vco_harness.inc

ven ens 0 {vdd}
ren ens en 1k

.option method=gear reltol=1e-4
.ic v(xdut.xcore.a1p)={vdd} v(xdut.xcore.a1n)={vdd-0.5}
.save v(out) v(xdut.ringp)

.control
* point timing
* every control is run from its own operating point, because near cut-off of the fine pair
* a control staircase settles over hundreds of ns. At tt code 0, -0.5 V read 322 and 349 MHz
* 40 and 100 ns after a step down and 407 MHz after a step up, and 354.8 MHz from its own
* operating point. From there, a window from 60 to 96 ns read every point at the three
* corners within 0.11 MHz of one ending at 150 ns, and holds 6 periods down to 194 MHz.
let lead = 60e-9
let stop = 96e-9
echo "lead = $&lead" > overrange_points.txt
echo "stop = $&stop" >> overrange_points.txt

let runs = 0
foreach vd -0.7 -0.5 -0.25 0 0.25 0.5 0.7
  echo "level = $vd" >> overrange_points.txt
  alterparam vd = $vd
  reset
  tran 10p $&stop 0 30p
  wrdata overrange_vd$vd v(out) v(xdut.ringp)
  let runs = runs + 1
end
echo "simulations = $&runs"
.endc
.end
