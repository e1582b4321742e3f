* P-channel driver with its bias, clock and switch load
.include include/cells.inc

* Supply, ramped from zero in 1 us, through 1 Ohm
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vin 1

* Switch supply through an ammeter, so that MP's current can be read
vsw vin vinsw 0

* Bias current with its shunt
vbs vbs 0 {vdd}
ibs vbs ibias 10u
rbs ibias 0 10meg

* Clock with 1 ns edges through 500 Ohm
vck ck 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rck ck clk 500

* Output through 10 Ohm, with the corner's load
* It follows the supply until the end of the ramp, as the pump's precharge switch makes it do, so that
* nothing flows back into VIN through MC and MO while precharge holds them on, and is then lifted to 2.5 V
* over seven cycles that end two cycles before the counted window.
vvo vo 0 pwl(0 0 1u {vdd} {1u + 1/fclk} {vdd} {1u + 8/fclk} 2.5)
rvo vo vout 10
ild vout 0 {iload}

* Reference through 10 kOhm, and FB held 0.2 V below it, so that the amplifier rests on its clamp
vrf vrf 0 {vref}
rrf vrf vref 10k
vfb fb 0 {vref-0.2}

* Error current from the amplifier and the V-to-I, through an ammeter
* EAO is pulled up by a one-way 1 mS conductance from a bench ramp that falls from VIN to zero over the 200
* counted cycles, so IERR rises from zero to the clamp. Below the clamp level the pull-up lets go, and the
* last 10 cycles run on the amplifier's own clamp.
.param tzero={1u + 10/fclk}
.param tfull={1u + 210/fclk}
.param tstop={1u + 220/fclk}
vrmp rmp 0 pwl(0 0 1u {vdd} {tzero} {vdd} {tfull} 0)
bpull rmp eao i=1e-5*ln(1 + exp((v(rmp) - v(eao))/0.01))
vierr ierr ierrv 0

* Blocks
xbias vin 0 ibias iea ilat ibuf iadl iss bias
xea vin 0 vref fb eao iea ea
xvi vin 0 eao ierrv vi
xpdrv vin 0 vout ckb ierr pg mpon ilat ibuf iadl pdrv
xndrv vin 0 cka ng ndrv
xclk vin 0 vout clk mpon ng gc go cka ckb rel clkgen
xls vin vout 0 cka ckb rel gc go lsout
xsw vinsw 0 cfb cft vout pg ng gc go switches

* Flying and output capacitors
xcf cft cfb cap_cmim w=447u l=447u
xcfp cfb 0 cparasitic c=1.3p
xcout vout 0 cap_cmim w=816.5u l=816.5u

.csparam tstart={tzero}
.csparam tper={1/fclk}
.csparam count=200
.csparam tend={tstop}

.save v(vin) v(pg) v(ckb) v(xpdrv.von) i(vsw) i(vierr)
.tran 1n {tstop} uic

.control
run

* Waveforms for the cycle count, MP's phase-B charge, its floor and drive, and the clamp current
wrdata wave.dat v(vin) v(pg) v(xpdrv.von) v(ckb) i(vsw) i(vierr)
echo $&tstart $&tper $&count > times.txt
.endc
.end
