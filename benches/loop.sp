* Aurlock loop gain by injection at the divider input
.include include/cells.inc
.include include/sources.inc

* Supply ramped from zero in 1 us
vsup vsup 0 pwl(0 0 1u {vdd})

* Load sink, eased in below 0.2 V
vld vout vl 0
bld vl 0 i={iload}*min(1, max(v(vl), 0)/0.2)

* Pump wired as the top cell, with the divider fed through the injection
xbias vin 0 ibias iea ilat ibuf iadl iss bias
xdiv vsns fb 0 fbdiv
xea vin 0 vref fb eao iea ea
xvi vin 0 eao ierr vi
xpdrv vin 0 vout ckb ierr pg mpon ilat ibuf iadl pdrv
xndrv vin 0 cka ng ndrv
xclk vin 0 vout clk mpon ng gc go cka ckb rel clkgen
xls vin vout 0 cka ckb rel gc go lsout
xsw vin 0 cfb cft vout pg ng gc go switches

* Injected tones at multiples of 250 kHz, 1.5 mV each, one window of 4 us
.param fbase=250k
vj1 vout j1 sin(0 1.5m {1*fbase})
vj2 j1 j2 sin(0 1.5m {2*fbase})
vj3 j2 j3 sin(0 1.5m {3*fbase})
vj4 j3 j4 sin(0 1.5m {4*fbase})
vj6 j4 j6 sin(0 1.5m {6*fbase})
vj8 j6 j8 sin(0 1.5m {8*fbase})
vj12 j8 j12 sin(0 1.5m {12*fbase})
vj16 j12 j16 sin(0 1.5m {16*fbase})
vj24 j16 j24 sin(0 1.5m {24*fbase})
vj32 j24 vsns sin(0 1.5m {32*fbase})

.param tsettle=7u
.param tstop={tsettle + 1/fbase}
.csparam tstart={tsettle}
.csparam f0={fbase}
.csparam tper={1/fclk}

.save v(vout) v(vsns)
.tran 1n {tstop} uic

.control
run

* Waveforms for the loop gain and the drift
wrdata wave.dat v(vout) v(vsns)
echo $&tstart $&f0 $&tper 1 2 3 4 6 8 12 16 24 32 > times.txt
.endc
.end
