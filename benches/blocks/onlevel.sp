* On-level recovery testbench
.include ../../cells/bias.spice
.include ../../cells/antidl.spice
.include ../../cells/pdrv.spice
.include ../../cells/switches.spice

* Supply through 1 Ohm, bias current with its shunt, output held at 2.5 V
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vin 1
ibs sup ibias 10u
rbs ibias 0 10meg
vout vout 0 2.5

* Clock at fclk until 8 us, then held high
.param tcut={8u - 0.5/fclk}
vck ck 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
vhold hold 0 pwl(0 0 {tcut} 0 {tcut+1n} {vdd})
bckb ckb 0 v=max(v(ck), v(hold))

* Error current at the full-load clamp, stepped to zero at 3 us, then 1 uA from 8 us
iierr ierr 0 pwl(0 0 1.2u 0 1.3u 45u 3u 45u 3.01u 0 8u 0 8.01u 1u)
cierr ierr 0 50f

* Driver with MP, its drain held 2 VIN less the output below VIN
xbias vin 0 ibias iea ilat ibuf iadl iss bias
xpdrv vin 0 vout ckb ierr pg mpon ilat ibuf iadl pdrv
xsw vin 0 cfb vout vout pg 0 vout vout switches
vcfb vin cfb dc {2*vdd-2.5}

.save v(vin) v(pg) v(ierr) v(xpdrv.von) i(vcfb) i(vsup)
.tran 1n 12u

.control
run

* Off level as the floor settles with the clock running, and the time to reach it after the step
meas tran von_off avg v(xpdrv.von) from=7u to=7.9u
let near = von_off - 0.01
meas tran t_near when v(xpdrv.von)=near rise=1 td=3.01u
meas tran von_max max v(xpdrv.von) from=3.01u to=7.9u
let t_rec_ns = (t_near - 3.01u)*1e9
let over_mv = (von_max - von_off)*1e3

* MP current and supply current at zero IERR with the clock running
meas tran imp avg i(vcfb) from=7u to=7.9u
meas tran isup avg i(vsup) from=7u to=7.9u

* Ringing of the on-level with CKB held high at 1 uA
meas tran pg_max max v(pg) from=10u to=12u
meas tran pg_min min v(pg) from=10u to=12u
meas tran von_hmax max v(xpdrv.von) from=10u to=12u
meas tran von_hmin min v(xpdrv.von) from=10u to=12u
meas tran isup_hold avg i(vsup) from=10u to=12u
let pg_pp_mv = (pg_max - pg_min)*1e3
let von_pp_mv = (von_hmax - von_hmin)*1e3
let ifloor_ua = -imp*1e6
let isup_ua = -isup*1e6
let isup_hold_ua = -isup_hold*1e6

echo "von_off = $&von_off"
echo "t_rec_ns = $&t_rec_ns"
echo "over_mv = $&over_mv"
echo "ifloor_ua = $&ifloor_ua"
echo "isup_ua = $&isup_ua"
echo "pg_pp_mv = $&pg_pp_mv"
echo "von_pp_mv = $&von_pp_mv"
echo "isup_hold_ua = $&isup_hold_ua"
wrdata onlevel.dat v(xpdrv.von) v(pg) v(ierr)
.endc
.end
