* Aurlock supply rejection
.include include/pump.inc

* Supply ramped from zero in 1 us, with a 20 mV tone from the end of the ramp
* The tone starts with the ramp's end, so that its onset settles together with the pump and a single tone
* period after the settling is measured.
.param tramp=1u
vsup vsup vtone pwl(0 0 {tramp} {vdd})
vtn vtone 0 sin(0 20m {ftone} {tramp} 0)

* Load sink, eased in below 0.2 V
vld vout vl 0
bld vl 0 i={iload}*min(1, max(v(vl), 0)/0.2)

.param ftone=100k
.param tsettle=6u
.param periods=1
.param tstop={tsettle + periods/ftone}
.csparam tstart={tsettle}
.csparam fsine={ftone}
.csparam count={periods}
.csparam tper={1/fclk}

.save v(vin) v(vout)
.tran 1n {tstop} uic

.control
run

* Waveforms for the tone fit and the drift
wrdata wave.dat v(vin) v(vout)
echo $&tstart $&fsine $&count $&tper > times.txt
.endc
.end
