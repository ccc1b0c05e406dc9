startup: enable edge to 1 % frequency settling at codes 0 and 31, and current while disabled
.include ../cells/vco.spice
.param code=0 vd=0 vcm=0.7 dvdd=0
.include vco_harness.inc

* enable, 100 ps edge at 20 ns through 1 kOhm
ven ens 0 pwl(0 0 20n 0 20.1n {vdd})
ren ens en 1k

.option method=gear reltol=1e-4
.save v(out) i(vdd)

.control
let runs = 0
foreach code 0 31
  alterparam code = $code
  reset
  * 430 ns after the edge holds every code's settled frequency for over 300 ns, and its last
  * 20 periods read the final period of a 1.3 us run
  tran 10p 450n 0 15p
  meas tran idle_supply avg i(vdd) from=10n to=19n
  let idle = -1e6 * idle_supply
  echo "idle_ua = $&idle"
  wrdata startup_$code v(out)
  let runs = runs + 1
end
echo "simulations = $&runs"
.endc
.end
