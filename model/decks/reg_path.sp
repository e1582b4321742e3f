* Tighten reltol for the open-loop path
* At the default of 1e-3 the transient's operating point stood apart from .op, and the path then drifted by
* 0.6 mV/us at ss_cold and rang by 0.6 mV with no stimulus. The DC sweep's first point also stood 0.1 % off.
.options reltol=1e-5

* Supply through 1 Ohm, bias current with its shunt, reference through 10 kOhm
vsup sup 0 dc {vdd} ac 0
rsup sup vin 1
ibs sup ibias 10u
rbs ibias 0 10meg
vrf vrf0 0 dc {vref}
rrf vrf0 vref 10k

* Divider input
vdiv vo 0 dc {vset} ac 1

* Pump output, which supplies the driver's level shifter and the switch wells
vout vout 0 dc 2.5

* CKB held at VIN for phase B
* The transient takes CKB through one real low phase, so that the latch and PG settle from true edges.
vckb ckb 0 dc {vdd} pwl(0 {vdd} 50n {vdd} 51n 0 300n 0 301n {vdd})
.nodeset v(pg)=0.5 v(mpon)={vdd}

* Regulation path
xbias vin 0 ibias iea ilat ibuf iadl iss bias
xdiv vo fb 0 fbdiv
xea vin 0 vref fb eao iea ea
xvi vin 0 eao ierrv vi
vierr ierrv ierr 0
xpdrv vin 0 vout ckb ierr pg mpon ilat ibuf iadl pdrv

* MP with its drain held below VIN, MN, MC and MO off
* The drain source is placed between VIN and CFB. MP's current then circulates through it and does not load
* the supply resistor. It holds MP at 2 VIN less the output, the source-drain voltage that phase B starts
* from at light load. MP runs near saturation there, so its current at that voltage, not its resistance at a
* few tens of millivolts, sets the charge that it passes.
.param vsd={2*vdd-2.5}
xsw vin 0 cfb vout vout pg 0 vout vout switches
vcfb vin cfb dc {vsd}
.csparam vsd={vsd}
