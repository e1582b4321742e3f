* Aurlock steady load
.include include/pump.inc

* Supply ramped from zero in 1 us
vsup vsup 0 pwl(0 0 1u {vdd})

* Load sink, eased in below 0.2 V
vld vout vl 0
bld vl 0 i={iload}*min(1, max(v(vl), 0)/0.2)

.param tsettle=4.5u
.param cycles=40
.param tstop={tsettle + cycles/fclk}
.csparam tstart={tsettle}
.csparam tper={1/fclk}
.csparam count={cycles}
.csparam tend={tstop}

.save v(vin) v(vsup) v(vout) v(ck) v(vbs) i(vsup) i(vbs) i(vck) i(vld)
+ v(xdut.pg) v(xdut.mpon) v(xdut.ng) v(xdut.gc) v(xdut.go)
.tran 1n {tstop} uic

.control
run

* Output window, ripple included
meas tran m_min min v(vout) from=$&tstart to=$&tend
meas tran m_max max v(vout) from=$&tstart to=$&tend
meas tran m_avg avg v(vout) from=$&tstart to=$&tend

* Power of the supply, bias and clock sources, and of the load
let psup = -v(vsup)*i(vsup)
let pbias = -v(vbs)*i(vbs)
let pclk = -v(ck)*i(vck)
let pout = v(vout)*i(vld)
let iin = -i(vsup) - i(vbs) - i(vck)
meas tran m_psup avg psup from=$&tstart to=$&tend
meas tran m_pbias avg pbias from=$&tstart to=$&tend
meas tran m_pclk avg pclk from=$&tstart to=$&tend
meas tran m_pout avg pout from=$&tstart to=$&tend
meas tran m_iin avg iin from=$&tstart to=$&tend
let ripple = 1000*(m_max - m_min)
let pin = m_psup + m_pbias + m_pclk
let eff = 100*m_pout/pin
let iin_ua = 1e6*m_iin

echo "vout_min = $&m_min"
echo "vout_max = $&m_max"
echo "vout_mean = $&m_avg"
echo "ripple_mv = $&ripple"
echo "eff_pct = $&eff"
echo "iin_ua = $&iin_ua"

* Waveforms for the gate edges and dead times
wrdata wave.dat v(vin) v(vout) v(xdut.pg) v(xdut.mpon) v(xdut.ng) v(xdut.gc) v(xdut.go)
echo $&tstart $&tper $&count > times.txt
.endc
.end
