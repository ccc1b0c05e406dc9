currents: supply current of each block and in all, averaged over whole output periods at one code
* the vco of cells/vco.spice with a 0 V meter on each block's supply, written by make
* (python3 -m averingtune.meters), because a deck can't split the supply net inside a subcircuit
.include ../build/currents/vco_metered.spice
.param code=10 vd=0 vcm=0.7 dvdd=0
.include vco_harness.inc

ven ens 0 {vdd}
ren ens en 1k

.option method=gear reltol=1e-4
.ic v(xdut.xcore.a1p)={vdd} v(xdut.xcore.a1n)={vdd-0.5}
.save v(out) i(vdd) i(v.xdut.vmeter_vco_core) i(v.xdut.vmeter_coarse_dac) i(v.xdut.vmeter_fine_tune) i(v.xdut.vmeter_out_buffer)

.control
* the post averages over the last 32 output periods, 63.5 to 138 ns. In a run at tt,
* code 14 and the fine block before its switched degeneration, the two halves agreed within 0.01 uA in every block, while the 16
* periods before them read 0.15 uA less in the core
tran 10p 140n 0 15p
wrdata currents v(out) i(vdd) i(v.xdut.vmeter_vco_core) i(v.xdut.vmeter_coarse_dac) i(v.xdut.vmeter_fine_tune) i(v.xdut.vmeter_out_buffer)
echo "simulations = 1"
.endc
.end
