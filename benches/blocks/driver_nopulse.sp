* P-channel driver testbench, anti-deadlock pulse disconnected
.include ../../cells/pdrv.spice

.param period={1/fclk} settle=20 ramp=200 hold=10
.param tramp={settle*period} tend={(settle+ramp+hold)*period}

* Anti-deadlock block with its outputs left open
* The pulse generator still runs and loads CKB and IADL, but its mirrors discharge
* two dummy nodes instead of the latch.
.subckt antidl VIN VSS CKB DISL DISR IADL
xopen VIN VSS CKB open_l open_r IADL antidl_open
.ends antidl

.subckt antidl_open VIN VSS CKB DISL DISR IADL

* Fast complement
XMinvn ckbn CKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMinvp ckbn CKB VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* Delay chain, three slow stages for about 2 ns
XMd1n d1 CKB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMd1p d1 CKB VIN VIN sg13_hv_pmos w=2u l=1u ng=1
XMd2n d2 d1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMd2p d2 d1 VIN VIN sg13_hv_pmos w=2u l=1u ng=1
XMd3n late_n d2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMd3p late_n d2 VIN VIN sg13_hv_pmos w=2u l=1u ng=1
XMd4n late_p late_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMd4p late_p late_n VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XCPd1 d1 VSS cparasitic c=5f
XCPd2 d2 VSS cparasitic c=5f
XCPd3 late_n VSS cparasitic c=5f

* Reference, 5 uA
XMref IADL IADL VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XCref IADL VSS cap_cmim w=12u l=12u

* Rising edge pulls DISR, 20 x reference while CKB is high and its late copy still low
XMmr mr IADL VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4
XMsr1 sr CKB mr VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMsr2 DISR late_n sr VSS sg13_hv_nmos w=10u l=0.45u ng=2

* Falling edge pulls DISL while CKB is low and its late copy still high
XMml ml IADL VSS VSS sg13_hv_nmos w=40u l=0.6u ng=4
XMsl1 sl ckbn ml VSS sg13_hv_nmos w=10u l=0.45u ng=2
XMsl2 DISL late_p sl VSS sg13_hv_nmos w=10u l=0.45u ng=2

* Wire loads
XCPiref IADL VSS cparasitic c=20f
XCPdisl DISL VSS cparasitic c=10f
XCPdisr DISR VSS cparasitic c=10f
.ends antidl_open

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
