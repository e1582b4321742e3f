* Phase timing and output draw with the output held

* Ramp the supply from zero, with bias and clock as in the pump's testbenches
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vin 1
vbs vbs 0 {vdd}
ibs vbs ibias 10u
rbs ibias 0 10meg
vck ck 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rck ck clk 500

* Hold VOUT at 2.5 V, ramped with the supply, through one ammeter for each block
vhold hold 0 pwl(0 0 1u 2.5)
vsw hold vout_sw 0
vls hold vout_ls 0
vpd hold vout_pd 0
vcg hold vout_cg 0

* Sink the error current through a copy of the V-to-I output mirror
iref vin nref {ierr}
xmref nref nref 0 0 sg13_hv_nmos w=40u l=1u ng=4
xmout ierr nref 0 0 sg13_hv_nmos w=40u l=1u ng=4

* Place the blocks, the flying capacitor and its parasitic
xbias vin 0 ibias iea ilat ibuf iadl iss bias
xpdrv vin 0 vout_pd ckb ierr pg mpon ilat ibuf iadl pdrv
xndrv vin 0 cka ng ndrv
xclk vin 0 vout_cg clk mpon ng gc go cka ckb rel clkgen
xls vin vout_ls 0 cka ckb rel gc go lsout
xsw vin 0 cfb cft vout_sw pg ng gc go switches
xcf cft cfb cap_cmim w=447u l=447u
xcfp cfb 0 cparasitic c=1.3p

* Run 40 cycles past the 1 us ramp, and measure whole clock cycles
.param ncycles={ceil(1u*fclk) + 40}
.param tstop={ncycles/fclk}
.csparam tcycle={(ncycles-2)/fclk}
.csparam tnext={(ncycles-1)/fclk}
.csparam tper={1/fclk}
.csparam vmid={vdd/2}

.save v(vin) v(pg) v(ng) v(gc) v(go) v(cft) v(cfb) i(vsw) i(vls) i(vpd) i(vcg)
.tran 1n {tstop} uic

.control
run

* Read the gate levels in the last full cycle
meas tran pg_low min v(pg) from=$&tcycle to=$&tnext
meas tran vin_avg avg v(vin) from=$&tcycle to=$&tnext
let pgmid = (vin_avg + pg_low)/2

* Time the switch edges, GC and GO at half of VOUT
meas tran t_mc_off when v(gc)=1.25 rise=1 td=$&tcycle
meas tran t_mn_off when v(ng)=$&vmid fall=1 td=$&tcycle
meas tran t_mo_on when v(go)=1.25 fall=1 td=$&tcycle
meas tran t_mp_on when v(pg)=$&pgmid fall=1 td=$&tcycle
meas tran t_mo_off when v(go)=1.25 rise=1 td=$&t_mo_on
meas tran t_mp_off when v(pg)=$&pgmid rise=1 td=$&t_mp_on
meas tran t_mn_on when v(ng)=$&vmid rise=1 td=$&t_mp_off
meas tran t_mc_on when v(gc)=1.25 fall=1 td=$&t_mo_off
meas tran t_mc_next when v(gc)=1.25 rise=1 td=$&t_mc_on
meas tran t_mn_next when v(ng)=$&vmid fall=1 td=$&t_mn_on
meas tran t_mo_next when v(go)=1.25 fall=1 td=$&t_mo_off
meas tran t_mp_next when v(pg)=$&pgmid fall=1 td=$&t_mp_off

* Integrate the blocks' draw on VOUT while MP and MO conduct together
let idraw = i(vls) + i(vpd) + i(vcg)
meas tran q_draw_on integ idraw from=$&t_mp_on to=$&t_mo_off

* Integrate the net charge drawn from VOUT until the next overlap, and the switches' share before MP turns on
let inet = idraw + i(vsw)
meas tran q_off integ inet from=$&t_mo_off to=$&t_mp_next
meas tran q_back integ i(vsw) from=$&t_mo_next to=$&t_mp_next

* Sample the flying capacitor as MO opens
let vcf = v(cft) - v(cfb)
meas tran vcf_mo find vcf at=$&t_mo_next

* Refer the edges to the clock's rising edge
let on_mc_off = t_mc_off - tcycle
let on_mn_off = t_mn_off - tcycle
let on_mo_on = t_mo_on - tcycle
let on_mp_on = t_mp_on - tcycle
let on_mo_off = t_mo_off - tcycle
let on_mp_off = t_mp_off - tcycle
let on_mn_on = t_mn_on - tcycle
let on_mc_on = t_mc_on - tcycle
let on_mc_next = t_mc_next - tcycle
let on_mn_next = t_mn_next - tcycle
echo "phase_t_mc_off = $&on_mc_off"
echo "phase_t_mn_off = $&on_mn_off"
echo "phase_t_mo_on = $&on_mo_on"
echo "phase_t_mp_on = $&on_mp_on"
echo "phase_t_mo_off = $&on_mo_off"
echo "phase_t_mp_off = $&on_mp_off"
echo "phase_t_mn_on = $&on_mn_on"
echo "phase_t_mc_on = $&on_mc_on"
echo "phase_t_mc_next = $&on_mc_next"
echo "phase_t_mn_next = $&on_mn_next"
echo "phase_pg_low = $&pg_low"
echo "phase_vin = $&vin_avg"
echo "phase_q_back = $&q_back"
echo "phase_q_draw_on = $&q_draw_on"
echo "phase_q_off = $&q_off"
echo "phase_vcf_mo = $&vcf_mo"
echo "phase_period = $&tper"
.endc
