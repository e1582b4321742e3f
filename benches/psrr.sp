* Aurlock supply rejection
.include include/pump.inc

* Supply ramped from zero in 1 us, then a 20 mV tone from the end of settling
vsup vsup vtone pwl(0 0 1u {vdd})
vtn vtone 0 sin(0 20m {ftone} {tsettle} 0)

* Load sink, eased in below 0.2 V
vld vout vl 0
bld vl 0 i={iload}*min(1, max(v(vl), 0)/0.2)

.param ftone=100k
.param tsettle=6u
.param periods=2
.param tstop={tsettle + periods/ftone}
.csparam tstart={tsettle}
.csparam fsine={ftone}
.csparam count={periods}

.save v(vin) v(vout)
.tran 1n {tstop} uic

.control
run

* Waveforms for the tone amplitudes
wrdata wave.dat v(vin) v(vout)
echo $&tstart $&fsine $&count > times.txt
.endc
.end
