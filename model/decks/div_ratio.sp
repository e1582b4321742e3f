.control
save v(fb) v(vo) i(vcfb)

* Ratio at DC
op
let div_beta = v(fb)/v(vo)
print div_beta

* Ratio against frequency, with the feed-forward capacitor
ac dec 20 0.1 1g
let ratio = v(fb)/v(vo)
wrdata div_ac.dat ratio
.endc
