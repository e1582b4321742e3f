* Supply, bias and reference as in the path deck
vsup sup 0 dc {vdd}
rsup sup vin 1
ibs sup ibias 10u
rbs ibias 0 10meg
vrf vrf0 0 dc {vref}
rrf vrf0 vref 10k

* Divider input above the regulated level
vdiv vo 0 dc {vset} ac 1

* Divider with the amplifier's input as its load
* The amplifier rails with FB above VREF, and the V-to-I sinks from VIN. The driver and MP are left out, because
* their latch is what keeps the path's operating point from converging, and the ratio does not depend on them.
xbias vin 0 ibias iea ilat ibuf iadl iss bias
xdiv vo fb 0 fbdiv
xea vin 0 vref fb eao iea ea
xvi vin 0 eao vin vi

* Sink the driver's bias tails
xmlat ilat ilat 0 0 sg13_hv_nmos w=8u l=2u ng=1
xmbuf ibuf ibuf 0 0 sg13_hv_nmos w=20u l=2u ng=2
xmadl iadl iadl 0 0 sg13_hv_nmos w=10u l=2u ng=1

.control
save v(fb) v(vo)

* Ratio at DC
op
let div_beta = v(fb)/v(vo)
print div_beta

* Ratio against frequency, with the feed-forward capacitor
ac dec 20 0.1 1g
let ratio = v(fb)/v(vo)
wrdata div_ac.dat ratio
.endc
