* Aurlock start-up from zero
.include include/pump.inc

* Supply ramped from zero in 1 us
vsup vsup 0 pwl(0 0 1u {vdd})

* Load sink, eased in below 0.2 V so that it cannot pull the empty output negative
vld vout vl 0
bld vl 0 i={iload}*min(1, max(v(vl), 0)/0.2)

.param tramp=1u
.param cycles=200
.param tstop={tramp + cycles/fclk}
.csparam tstart={tramp}
.csparam tper={1/fclk}
.csparam count={cycles}
.csparam tend={tstop}
.csparam tlast={tstop - 20/fclk}

.save v(vin) v(vout) v(cft) v(cfb) v(xdut.pg) v(xdut.xpdrv.von) v(xdut.ckb) v(xdut.rel)
+ v(xdut.xsw.wellc) v(xdut.xsw.wello) v(xdut.xprech.well) @n.xdut.xprech.xms.nsg13_hv_pmos[ide]
.tran 1n {tstop} uic

.control
run

* Output after start-up
meas tran m_avg avg v(vout) from=$&tlast to=$&tend
meas tran m_peak max v(vout)

* Largest node span in the core, an upper bound on any device voltage
let top1 = (v(cft) + v(vout) + abs(v(cft) - v(vout)))/2
let top2 = (v(xdut.xsw.wellc) + v(xdut.xsw.wello) + abs(v(xdut.xsw.wellc) - v(xdut.xsw.wello)))/2
let top = (top1 + top2 + abs(top1 - top2))/2
let top = (top + v(xdut.xprech.well) + abs(top - v(xdut.xprech.well)))/2
let low = (v(cfb) - abs(v(cfb)))/2
let span = top - low
meas tran m_span max span

* Largest forward bias of the switch wells, the precharge well and MN's drain junction
let fc1 = (v(vin) + v(cft) + abs(v(vin) - v(cft)))/2 - v(xdut.xsw.wellc)
let fo1 = (v(cft) + v(vout) + abs(v(cft) - v(vout)))/2 - v(xdut.xsw.wello)
let fp1 = v(cfb) - v(vin)
let fn1 = -v(cfb)
let fr1 = (v(vin) + v(vout) + abs(v(vin) - v(vout)))/2 - v(xdut.xprech.well)
let fwd = (fc1 + fo1 + abs(fc1 - fo1))/2
let fwd = (fwd + fp1 + abs(fwd - fp1))/2
let fwd = (fwd + fn1 + abs(fwd - fn1))/2
let fwd = (fwd + fr1 + abs(fwd - fr1))/2
meas tran m_fwd max fwd

echo "vout_avg = $&m_avg"
echo "vout_peak = $&m_peak"
echo "vdev_max = $&m_span"
echo "vwell_fwd = $&m_fwd"

* Precharge switch current in regulation, positive from VOUT to VIN
* PSP gives ide from the higher of drain and source to the lower, whichever
* terminal that is, so the direction is taken from VOUT and VIN.
let irev = @n.xdut.xprech.xms.nsg13_hv_pmos[ide]*(v(vout) - v(vin))/(abs(v(vout) - v(vin)) + 1u)
meas tran m_rev avg irev from=$&tlast to=$&tend
let rev_ua = m_rev*1e6
echo "iprech_rev_ua = $&rev_ua"

* Waveforms for the cycle count and the release
wrdata wave.dat v(vin) v(xdut.pg) v(xdut.xpdrv.von) v(xdut.ckb) v(vout) v(xdut.rel)
echo $&tstart $&tper $&count > times.txt
.endc
.end
