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

* Output held at 2.5 V through 10 Ohm, with the corner's load
vvo vo 0 2.5
rvo vo vout 10
ild vout 0 {iload}

* Error current: zero for 10 cycles, ramped to 60 uA over 200 cycles, held for 10
.param tzero={1u + 10/fclk}
.param tfull={1u + 210/fclk}
.param tstop={1u + 220/fclk}
iierr ierr 0 pwl(0 0 {tzero} 0 {tfull} 60u)
rierr ierr 0 10meg

* Blocks
xbias vin 0 ibias iea ilat ibuf iadl bias
xpdrv vin 0 vout ckb ierr pg mpon ilat ibuf iadl pdrv
xndrv vin 0 cka ng ndrv
xclk vin 0 vout clk mpon ng gc go cka ckb clkgen
xls vin vout 0 cka ckb gc go lsout
xsw vinsw 0 cfb cft vout pg ng gc go switches

* EA tail load on the unused bias branch
xmea iea iea 0 0 sg13_hv_nmos w=4u l=2u ng=1

* Flying and output capacitors
xcf cft cfb cap_cmim w=447u l=447u
xcfp cfb 0 cparasitic c=1.3p
xcout vout 0 cap_cmim w=816.5u l=816.5u

.csparam tstart={tzero}
.csparam tper={1/fclk}
.csparam count=200
.csparam tend={tstop}
.csparam bfrom={1u + 8/fclk + 8n}
.csparam bto={1u + 8/fclk + 24n}
.csparam ffrom={tstop - 1/fclk + 12n}
.csparam fto={tstop - 1/fclk + 24n}

.save v(vin) v(pg) v(ckb) v(xpdrv.von) i(vsw)
.tran 1n {tstop} uic

.control
run

* MP's current in phase B at zero error current
meas tran m_floor avg i(vsw) from=$&bfrom to=$&bto
let ifloor = 1e6*m_floor

* MP's source-gate voltage in phase B at full error current
let vsg = v(vin) - v(pg)
meas tran m_vsg avg vsg from=$&ffrom to=$&fto

echo "ifloor_ua = $&ifloor"
echo "vsg_full = $&m_vsg"

* Waveforms for the cycle count
wrdata wave.dat v(vin) v(pg) v(xpdrv.von) v(ckb)
echo $&tstart $&tper $&count > times.txt
.endc
.end
