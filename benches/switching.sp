switching: ring swing and frequency at each code of one half of the code range, stepped on the code pins, at one fine control
.include ../cells/vco.spice
* the rows' at sets vd and half: half 0 steps codes 0 to 15 and half 1 codes 15 to 31, so the halves
* share code 15 and the 15 to 16 step (b4 rising, every other bit falling) lies inside half 1
.param code=first_code vd=-0.25 vcm=0.7 dvdd=0 half=0
.param first_code='15*half' last_code='15+16*half'
.include vco_harness.inc
.csparam supply={vdd+dvdd}
.csparam first_code={first_code}
.csparam last_code={last_code}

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
* one settling slot at the first code, where the ring starts from the initial
* condition, before the first code is measured in the next slot
let lead = 1
let stop = (lead + last_code - first_code + 1) * slot
print slot settle lead first_code last_code > switching_timing.txt

* code pins: the first code for lead + 1 slots, then one code up each slot;
* bit k, of weight 2^k, starts at its level in the first code and toggles each
* time the code reaches a multiple of its weight
foreach k 0 1 2 3 4
  let weight = 2^$k
  let level = floor(first_code / weight) - 2 * floor(first_code / (2 * weight))
  let td = (lead + weight - (first_code - weight * floor(first_code / weight))) * slot
  let v1 = supply * level
  let v2 = supply * (1 - level)
  let pw = weight * slot - edge
  let per = 2 * weight * slot
  alter vb$k pulse = [ $&v1 $&v2 $&td $&edge $&edge $&pw $&per ]
end

* a 30 ps step limit, twice the osc bench's, reads the frequency about 0.15 %
* low, and moved the 15 to 16 step and the swing at tt by under 0.01 MHz and
* 0.2 mV, at three quarters of the run time
tran 10p $&stop 0 30p
wrdata switching v(out) v(xdut.ringp)
echo "simulations = 1"
.endc
.end
