* Whole pump at full load

* Take the top cell and the testbench sources
.include $ROOT/cells/aurlock.spice
.include $ROOT/benches/include/sources.inc

* Place the pump
xdut vin 0 vout cft cfb clk vref ibias aurlock

* Ramp the supply from zero
vsup vsup 0 pwl(0 0 1u {vdd})

* Ease the load in below 0.2 V
vld vout vl 0
bld vl 0 i={load}*min(1, max(v(vl), 0)/0.2)

.param tsettle=6u
.param tstop={tsettle + 20/fclk}
.csparam tstart={tsettle}
.csparam tend={tstop}

.save v(vout)
.tran 1n {tstop} uic

.control
run

* Measure the window after settling
meas tran w_min min v(vout) from=$&tstart to=$&tend
meas tran w_max max v(vout) from=$&tstart to=$&tend
meas tran w_avg avg v(vout) from=$&tstart to=$&tend
let w_pp = w_max - w_min
echo "tran_vout_min = $&w_min"
echo "tran_vout_max = $&w_max"
echo "tran_vout_mean = $&w_avg"
echo "tran_ripple = $&w_pp"
.endc
