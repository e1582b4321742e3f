* Switch on-resistances at their phase gate drives

* Hold the rails of every copy
vin vin 0 {vdd}
vout vout 0 2.5

* Drive MN with NG at VIN, 50 mV across
vmn dmn 0 0.05
xmn vin 0 dmn vin vout vin vin vout vout switches

* Drive MC with GC at zero, 50 mV across
vmc dmc 0 {vdd-0.05}
xmc vin 0 0 dmc vout vin 0 0 vout switches

* Drive MO with GO at zero and its source near VOUT
vmo dmo 0 2.55
xmo vin 0 0 dmo vout vin 0 dmo 0 switches

.control
op
let r_mn = 0.05/abs(i(vmn))
let r_mc = 0.05/abs(i(vmc))
let r_mo = 0.05/abs(i(vmo))
echo "sw_r_mn = $&r_mn"
echo "sw_r_mc = $&r_mc"
echo "sw_r_mo = $&r_mo"
* Report the wells of the copies, which only their selectors set
echo "sw_wellc_mc = $&v(xmc.wellc)"
echo "sw_wello_mo = $&v(xmo.wello)"
.endc
