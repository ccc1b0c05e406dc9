switching: ring swing and frequency at every code, stepped on the code pins, at both ends of the fine span
.include ../cells/vco.spice
.param code=0 vd=-0.25 vcm=0.7 dvdd=0
.include vco_harness.inc
.csparam supply={vdd+dvdd}

ven ens 0 {vdd}
ren ens en 1k

.option method=gear reltol=1e-4
.ic v(xdut.xcore.a1p)={vdd} v(xdut.xcore.a1n)={vdd-0.5}
.save v(out) v(xdut.ringp)

.control
* code slots
* in transients of the 15 to 16 step at tt, ss_cold and ff_hot, at both ends
* of the fine span, the frequency came within 0.2 MHz of its final value 42 to
* 52 ns after the edge, and the last six periods of a window that starts 40 ns
* after it read within 0.08 MHz of the final value (0.22 MHz after 30 ns)
let slot = 70e-9
let settle = 40e-9
let edge = 100e-12
let stop = 32 * slot
print slot settle > switching_timing.txt

* code pins, bit k a square wave of period 2^(k+1) slots
let td0 = slot
let td1 = 2 * slot
let td2 = 4 * slot
let td3 = 8 * slot
let td4 = 16 * slot
let pw0 = td0 - edge
let pw1 = td1 - edge
let pw2 = td2 - edge
let pw3 = td3 - edge
let pw4 = td4 - edge
let per0 = 2 * td0
let per1 = 2 * td1
let per2 = 2 * td2
let per3 = 2 * td3
let per4 = 2 * td4

let runs = 0
foreach vd -0.25 0.25
  alterparam vd = $vd
  reset
  alter @vb0[pulse] = [ 0 $&supply $&td0 $&edge $&edge $&pw0 $&per0 ]
  alter @vb1[pulse] = [ 0 $&supply $&td1 $&edge $&edge $&pw1 $&per1 ]
  alter @vb2[pulse] = [ 0 $&supply $&td2 $&edge $&edge $&pw2 $&per2 ]
  alter @vb3[pulse] = [ 0 $&supply $&td3 $&edge $&edge $&pw3 $&per3 ]
  alter @vb4[pulse] = [ 0 $&supply $&td4 $&edge $&edge $&pw4 $&per4 ]
  * a 30 ps step limit, twice the osc bench's, reads the frequency about 0.15 %
  * low, and moved the 15 to 16 step and the swing at tt by under 0.01 MHz and
  * 0.2 mV, at three quarters of the run time
  tran 10p $&stop 0 30p
  wrdata switching_vd$vd v(out) v(xdut.ringp)
  let runs = runs + 1
end
echo "simulations = $&runs"
.endc
.end
