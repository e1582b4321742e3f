* Phase generation and power switches, open loop
.include ../../cells/clkgen.spice
.include ../../cells/ndrv.spice
.include ../../cells/lsout.spice
.include ../../cells/switches.spice

.csparam tramp=1e-6
.csparam period={1/fclk}
.csparam tstop={1e-6+200/fclk}
.csparam vin_nom={vdd}

* Supply and clock
Vsup vsup 0 PWL(0 0 1u {vdd})
Rsup vsup vin 1
Vclk clksrc 0 PULSE(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
Rclk clksrc clk 500

* Blocks under test
xclk vin 0 vout clk mpon ng gc go cka ckb rel clkgen
xndrv vin 0 cka ng ndrv
xls vin vout 0 cka ckb rel gc go lsout
xsw vin 0 cfb cft vout pg ng gc go switches

* P-driver stand-in
* PG swings between VIN and a 0.3 V rail, the on-level that the real driver
* sets at full IERR. MPON is taken before the last stage, as the real driver
* takes it from its own buffers rather than from PG.
Vvon von 0 0.3
XPD1P pa ckb vin vin sg13_hv_pmos w=4u l=0.4u ng=1
XPD1N pa ckb 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
XPD2P pb pa vin vin sg13_hv_pmos w=24u l=0.4u ng=3
XPD2N pb pa 0 0 sg13_hv_nmos w=12u l=0.45u ng=2
XPD3P pg pb vin vin sg13_hv_pmos w=96u l=0.4u ng=12
XPD3N pg pb von 0 sg13_hv_nmos w=96u l=0.45u ng=12
XPD4P pc pb vin vin sg13_hv_pmos w=2u l=0.4u ng=1
XPD4N pc pb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XPD5P mpon pc vin vin sg13_hv_pmos w=2u l=0.4u ng=1
XPD5N mpon pc 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XCPD1 pa 0 cparasitic c=5f
XCPD2 pb 0 cparasitic c=20f
XCPD3 mpon 0 cparasitic c=10f

* Flying capacitor, output capacitor and load
XCF cft cfb cap_cmim w=447u l=447u
XCFB cfb 0 cparasitic c=1.3p
XCOUT vout 0 cap_cmim w=816.5u l=816.5u
Iload vout 0 {iload}

* On-resistance copies, 50 mV across each switch at the end of the run
* Their rails ramp with VIN, because a step from zero under uic stalls the
* floating wells of these copies.
Vrin rin 0 PWL(0 0 1u {vdd})
Vrout rout 0 PWL(0 0 1u 2.5)
Vrmn rmn 0 PWL(0 0 1u 0.05)
xrmn rin 0 rmn rin rout rin rin rout rout switches
Vrmc rmc 0 PWL(0 0 1u 0 2u {vdd-0.05})
xrmc rin 0 0 rmc rout rin 0 0 rout switches
Vrmo rmo 0 PWL(0 0 1u 2.55)
xrmo rin 0 0 rmo rmox rin 0 rmo 0 switches
Vrmox rmox rout 0

.control
* Start from zero and run 200 cycles past the ramp
save v(vin) v(vout) v(cft) v(cfb) v(pg) v(ng) v(gc) v(go) v(xsw.wellc) v(xsw.wello) i(vsup)
save i(vrmn) i(vrmc) i(vrmox)
tran 0.1n $&tstop 0 0.25n uic

* Read the on-resistances at the last point
let last = length(time)-1
let ron_mn = 0.05/abs(i(vrmn)[last])
let ron_mc = 0.05/abs(i(vrmc)[last])
let ron_mo = 0.05/abs(i(vrmox)[last])
print ron_mn ron_mc ron_mo

* Average the output and the supply over the last 20 cycles
let t180 = tstop - 20*period
meas tran vout_mean avg v(vout) from=$&t180 to=$&tstop
meas tran isup_mean avg i(vsup) from=$&t180 to=$&tstop
let vout_avg = vout_mean
let iin_ua = -1e6*isup_mean
print vout_avg iin_ua

* Measure the dead times in cycle 198 at VGS = 0.6 V
let t198 = tstop - 2*period
let t198f = t198 + period/2
let vtop = (v(cft)+v(vout)+abs(v(cft)-v(vout)))/2
let sg_mp = v(vin)-v(pg)
let sg_mc = v(vin)-v(gc)
let sg_mo = vtop-v(go)
meas tran mn_off when v(ng)=0.6 fall=1 td=$&t198
meas tran mp_on when sg_mp=0.6 rise=1 td=$&t198
meas tran mc_off when sg_mc=0.6 fall=1 td=$&t198
meas tran mo_on when sg_mo=0.6 rise=1 td=$&t198
meas tran mp_off when sg_mp=0.6 fall=1 td=$&t198f
meas tran mn_on when v(ng)=0.6 rise=1 td=$&t198f
meas tran mo_off when sg_mo=0.6 fall=1 td=$&t198f
meas tran mc_on when sg_mc=0.6 rise=1 td=$&t198f
let dead_mn_mp = 1e9*(mp_on-mn_off)
let dead_mp_mn = 1e9*(mn_on-mp_off)
let dead_mc_mo = 1e9*(mo_on-mc_off)
let dead_mo_mc = 1e9*(mc_on-mo_off)
print dead_mn_mp dead_mp_mn dead_mc_mo dead_mo_mc

* Find the largest well forward bias
let fwd_c1 = v(vin)-v(xsw.wellc)
let fwd_c2 = v(cft)-v(xsw.wellc)
let fwd_o1 = v(cft)-v(xsw.wello)
let fwd_o2 = v(vout)-v(xsw.wello)
let vwellc_fwd = max(vecmax(fwd_c1), vecmax(fwd_c2))
let vwello_fwd = max(vecmax(fwd_o1), vecmax(fwd_o2))
print vwellc_fwd vwello_fwd

* Compare with the last 20 cycles
meas tran fwd_c1_run max fwd_c1 from=$&t180 to=$&tstop
meas tran fwd_c2_run max fwd_c2 from=$&t180 to=$&tstop
meas tran fwd_o1_run max fwd_o1 from=$&t180 to=$&tstop
meas tran fwd_o2_run max fwd_o2 from=$&t180 to=$&tstop
let vwellc_fwd_run = max(fwd_c1_run, fwd_c2_run)
let vwello_fwd_run = max(fwd_o1_run, fwd_o2_run)
print vwellc_fwd_run vwello_fwd_run

* Find the largest voltage across any switch
let vmp = max(vecmax(abs(v(vin)-v(cfb))), vecmax(abs(v(vin)-v(pg))))
let vmp = max(vmp, vecmax(abs(v(cfb)-v(pg))))
let vmn = max(vecmax(abs(v(cfb))), vecmax(abs(v(ng)-v(cfb))))
let vmc = max(vecmax(abs(v(cft)-v(vin))), vecmax(abs(v(gc)-v(vin))))
let vmc = max(vmc, vecmax(abs(v(gc)-v(cft))))
let vmc = max(vmc, vecmax(v(xsw.wellc)))
let vmo = max(vecmax(abs(v(cft)-v(vout))), vecmax(abs(v(go)-v(vout))))
let vmo = max(vmo, vecmax(abs(v(go)-v(cft))))
let vmo = max(vmo, vecmax(v(xsw.wello)))
let vsw_max = max(max(vmp, vmn), max(vmc, vmo))
print vsw_max
let vout_peak = vecmax(v(vout))
print vout_peak
.endc
