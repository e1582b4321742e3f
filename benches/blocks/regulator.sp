* Regulation path testbench
.include ../../cells/bias.spice
.include ../../cells/fbdiv.spice
.include ../../cells/ea.spice
.include ../../cells/vi.spice

* Supplies, ramped only in the transient
vsup sup 0 dc {vdd} pwl(0 0 1u {vdd})
rvin sup vin 1
ibias sup ibn dc 10u
rshunt sup ibn 10meg
vref vr0 0 dc {vref}
rref vr0 vrf 10k
vout vo 0 dc 2.5 ac 1 pwl(0 2.0 4u 2.0 4.01u 2.55 10u 2.55 10.01u 2.6)
eservo vo2 vo servo 0 1
rout vo2 vout 1

* DC servo that holds IERR at 24 uA, the full-load need at ss_cold, shorted for the sweep and the transient
fservo 0 servo vsense 1
iservo servo 0 24u
cservo servo 0 1k
rservo servo 0 1m

* Regulation path
xbias vin 0 ibn iea ilat ibuf iadl iss bias
xdiv vout fb 0 fbdiv
xea vin 0 vrf fb eao iea ea
xvi vin 0 eao ierr vi

* Input branch of pdrv, R1 and the MP replica
xr1 vin rep 0 rppd w=2u l=15u
xmrep repd repd rep vin sg13_hv_pmos w=10u l=0.4u ng=1
vsense repd ierr 0

* Tails of pdrv and antidl
xmlat ilat ilat 0 0 sg13_hv_nmos w=8u l=2u ng=1
xmbuf ibuf ibuf 0 0 sg13_hv_nmos w=20u l=2u ng=2
xmadl iadl iadl 0 0 sg13_hv_nmos w=10u l=2u ng=1

.control
save i(vsense) i(vsup) v(vin) v(eao) v(fb) v(vout)

* Sweep VOUT for the static transfer and the clamp
echo regulator: dc sweep of vout
dc vout 1.95 2.6 0.5m
meas dc ierr_245 find i(vsense) at=2.45
meas dc ierr_250 find i(vsense) at=2.5
meas dc ierr_255 find i(vsense) at=2.55
meas dc ierr_200 find i(vsense) at=2.0
meas dc vbal when i(vsense)=24u
let ierr_245_ua = ierr_245*1e6
let ierr_250_ua = ierr_250*1e6
let ierr_255_ua = ierr_255*1e6
let ierr_max_ua = ierr_200*1e6
let vout_offset_mv = (vbal-2.5)*1e3
echo ierr_245_ua = $&ierr_245_ua
echo ierr_250_ua = $&ierr_250_ua
echo ierr_255_ua = $&ierr_255_ua
echo ierr_max_ua = $&ierr_max_ua
echo vout_offset_mv = $&vout_offset_mv

* Hold the balance point at 24 uA
alter rservo = 1e4
op
let iq_ua = (-i(vsup)-10u-i(vsense))*1e6
let eao_v = v(eao)
echo iq_ua = $&iq_ua
echo eao_v = $&eao_v

* Small signal from VOUT to IERR
echo regulator: ac at the balance point
ac dec 40 0.1 1g
let tvi = i(vsense)
let eagain = v(eao)/v(fb)
let eadb = vdb(eao)-vdb(fb)
let ea_gain_db = eadb[0]
echo ea_gain_db = $&ea_gain_db
let tmag = mag(tvi)*1e6
let tph = 180/pi*cph(-tvi)
meas ac t_10k_ua_v find tmag at=10k
meas ac t_100k_ua_v find tmag at=100k
meas ac t_1m_ua_v find tmag at=1meg
meas ac t_2m_ua_v find tmag at=2meg
meas ac t_5m_ua_v find tmag at=5meg
meas ac t_10m_ua_v find tmag at=10meg
meas ac ph_1m_deg find tph at=1meg
meas ac ph_5m_deg find tph at=5meg
wrdata tvi.dat tmag tph

* Loop estimates from the pump's measured plant gain dIout/dIERR
* K = 75 with the 25 ns sampling delay is the highest gain (ff_hot, 1 mA). K = 31 with the
* pump's 2.9 mS output conductance is the lowest at full load (ss_cold), and sets the gain at 100 kHz.
let w = 2*pi*real(frequency)
let phl = 180/pi*cph(-tvi) - 90 - 360*real(frequency)*25n
let lghi = mag(tvi)*75/(w*1n)
let pmhiv = 180 + phl
meas ac fchi when lghi=1
meas ac pmhi find pmhiv when lghi=1
let lglo = mag(tvi)*31/sqrt((w*1n)^2 + 2.9m^2)
meas ac t100lo find lglo at=100k
let fchi_khz = fchi/1e3
echo fchi_khz = $&fchi_khz
echo pmhi_deg = $&pmhi
echo t100lo = $&t100lo

* Start-up and clamp recovery
* Step VOUT from 2.0 V to 2.55 V, as in a start-up overshoot, then to 2.6 V so the exit is always found.
echo regulator: transient start-up and step of vout
alter rservo = 1m
tran 2n 12u uic
meas tran iclamp find i(vsense) at=3.9u
meas tran ipeak max i(vsense) from=0 to=3.9u
let thr = 0.9*iclamp
meas tran tclamp when i(vsense)=$&thr rise=1
meas tran tleave when i(vsense)=$&thr fall=1 from=4u
let ierr_clamp_ua = iclamp*1e6
let ierr_peak_ua = ipeak*1e6
let start_us = tclamp*1e6
echo ierr_clamp_ua = $&ierr_clamp_ua
echo ierr_peak_ua = $&ierr_peak_ua
echo start_us = $&start_us
let leave_ns = (tleave-4u)*1e9
if leave_ns < 6000
  echo leave_ns = $&leave_ns
else
  echo regulator: ierr still clamped 6 us after the step
end
.endc
