* Output precharge switch with the clock generator's release
.include ../../cells/clkgen.spice
.include ../../cells/prech.spice

.param tend=2u
.csparam tramp=1u
.csparam tstop={tend}
.csparam tlast={tend - 0.2u}

* Supply ramped from zero in 1 us
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vin 1

* Clock with 1 ns edges through 500 Ohm
vck ck 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rck ck clk 500

* Output capacitor and load sink, eased in below 0.2 V
xcout vout 0 cap_cmim w=816.5u l=816.5u
bld vout 0 i={iload}*min(1, max(v(vout), 0)/0.2)

* Pump stand-in, 5 mA from the release until VOUT reaches 3.0 V
* It lifts VOUT above VIN as the pump would, and holds it at the highest
* level that start-up may reach, where the switch must block.
bpump 0 vout i=5m*(v(rel) > v(vin)/2)*(time > 0.2u)*min(1, max(3.0 - v(vout), 0)/0.05)

* Release from the clock generator, drivers' state tied off
xclk vin 0 vout clk 0 0 0 0 cka ckb rel clkgen
xdut vin 0 vout rel prech

.save v(vin) v(vout) v(rel) v(xdut.well) @n.xdut.xms.nsg13_hv_pmos[ide]
.tran 1n {tend} uic

.control
run

* Release time, REL across half of VIN
let relhalf = v(rel) - v(vin)/2
meas tran m_rel when relhalf=0 rise=1

* Output and supply at the end of the ramp
meas tran m_vout find v(vout) at=$&tramp
meas tran m_vin find v(vin) at=$&tramp

* Largest forward bias of the switch well
let fwd = (v(vin) + v(vout) + abs(v(vin) - v(vout)))/2 - v(xdut.well)
meas tran m_fwd max fwd

* Reverse current at 3.0 V, positive from VOUT to VIN
* PSP gives ide from the higher of drain and source to the lower, so the
* direction is taken from VOUT and VIN.
let irev = @n.xdut.xms.nsg13_hv_pmos[ide]*(v(vout) - v(vin))/(abs(v(vout) - v(vin)) + 1u)
meas tran m_rev avg irev from=$&tlast to=$&tstop
let rel_us = m_rel*1e6
let lag = m_vin - m_vout
let rev_ua = m_rev*1e6

echo "release_us = $&rel_us"
echo "vout_1us = $&m_vout"
echo "vin_1us = $&m_vin"
echo "lag_1us = $&lag"
echo "vwell_fwd = $&m_fwd"
echo "iprech_rev_ua = $&rev_ua"
.endc
