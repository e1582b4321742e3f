* Aurlock load step
.include include/pump.inc

* Supply ramped from zero in 1 us
vsup vsup 0 pwl(0 0 1u {vdd})

* Full load through start-up, eased to 0.1 mA, then to the corner's full load (1 mA) and back with 10 ns edges
* The full load draws off the start-up overshoot, which at 0.1 mA would still be falling at the first edge
* at ff_hot, and it is eased off over 1 us once start-up has ended at ss_cold. Each edge is judged over
* 3.5 us, and the microsecond after that gives its final level. The drift is taken over the 2 us before
* the first edge.
.param tfirst=7.5u
.param tafter=3.5u
.param tfinal=1u
.param tquiet=2u
.param tsecond={tfirst + tafter + tfinal}
iload vout 0 pwl(0 0 1u 0 1.5u {iload} 3.5u {iload} 4.5u 0.1m {tfirst} 0.1m {tfirst+10n} {iload} {tsecond} {iload} {tsecond+10n} 0.1m)

.param tstop={tsecond + tafter + tfinal}
.csparam tstart={1u}
.csparam tper={1/fclk}
.csparam edge1={tfirst}
.csparam edge2={tsecond}
.csparam after={tafter}
.csparam final={tfinal}
.csparam quiet={tquiet}

.save v(vout)
.tran 1n {tstop} uic

.control
run

* Waveform for the cycle averages
wrdata wave.dat v(vout)
echo $&tstart $&tper $&edge1 $&edge2 $&after $&final $&quiet > times.txt
.endc
.end
