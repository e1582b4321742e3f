.csparam vstart={vstart}
.csparam vstop={vstop}
.csparam vstep={vstep}

.control
save v(fb) v(pg) v(mpon) v(vin) i(vcfb) i(vierr) v(eao) v(ierr) v(iea) v(ilat) v(ibuf) v(iadl)
save v(xea.x) v(xea.mir) v(xea.tail) v(xea.xz) v(xea.kg) v(xea.kc) v(xea.kp) v(xea.d1) v(xea.d2)
save v(xvi.src) v(xvi.dn) v(xbias.pgate)

* Sweep the divider input across the clamp and the floor
dc vdiv $&vstart $&vstop $&vstep
let conductance = -i(vcfb)/$&vsd
let error_current = -i(vierr)
wrdata sweep.dat v(fb) conductance error_current v(pg) v(mpon) v(vin)
wrdata nodes.dat v(pg) v(mpon) v(eao) v(ierr) v(iea) v(ilat) v(ibuf) v(iadl) v(xea.x) v(xea.mir) v(xea.tail) v(xea.xz) v(xea.kg) v(xea.kc) v(xea.kp) v(xea.d1) v(xea.d2) v(xvi.src) v(xvi.dn) v(xbias.pgate)
let points = length(conductance)
print points
.endc
