* P-channel driver testbench
.include ../../cells/pdrv.spice
.include ../../cells/antidl.spice

.param period={1/fclk} settle=20 ramp=200 hold=10
.param tramp={settle*period} tend={(settle+ramp+hold)*period}

* Supplies
Vsup sup 0 {vdd}
Rsup sup vin 1
Vhigh high 0 2.5
Rhigh high vout 10

* Clock through the clkgen output stage
Vclk clk 0 pulse(0 {vdd} {0.5*period} 1n 1n {0.5*period-1n} {period})
Rclk clk clkin 500
XMc1n ck1 clkin 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XMc1p ck1 clkin vin vin sg13_hv_pmos w=4u l=0.4u ng=1
XMc2n ckb ck1 0 0 sg13_hv_nmos w=4u l=0.45u ng=1
XMc2p ckb ck1 vin vin sg13_hv_pmos w=8u l=0.4u ng=1

* Bias currents
Ilat sup ilat 4u
Rlat sup ilat 10Meg
Ibuf sup ibuf 10u
Rbuf sup ibuf 10Meg
Iadl sup iadl 5u
Radl sup iadl 10Meg

* Error current sink, held at zero then ramped to 60 uA
Ierr ierr 0 pwl(0 0 {tramp} 0 {tramp+ramp*period} 60u {tend} 60u)

* Device under test
xdut vin 0 vout ckb ierr pg mpon ilat ibuf iadl pdrv

* MP as load
XMp mpd pg vin vin sg13_hv_pmos w=1000u l=0.4u ng=100
Rmp mpd 0 300
XCPpg pg 0 cparasitic c=100f
XCPmpon mpon 0 cparasitic c=20f

.csparam fclk={fclk}

.control
let period = 1/fclk
let start = 20*period + 0.5*period - 2n
let stop = 230*period
save v(vin) v(pg) v(xdut.von) v(ckb) v(mpd) v(mpon)
tran 0.1n $&stop 0 0.1n
wrdata wave.dat v(vin) v(pg) v(xdut.von) v(ckb) v(mpd) v(mpon)
echo $&start $&period 200 > times.txt
.endc
