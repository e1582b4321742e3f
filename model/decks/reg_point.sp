.control

* Operating point
op
let g_op = -i(vcfb)/$&vsd
let ierr_op = -i(vierr)
let pg_op = v(pg)
let fb_op = v(fb)
let vo_op = v(vo)
let vin_op = v(vin)
let mpon_op = v(mpon)
print g_op
print ierr_op
print pg_op
print fb_op
print vo_op
print vin_op
print mpon_op

* Noise at PG, in V^2/Hz so that a negative source shows its sign
set sqrnoise
noise v(pg) vdiv dec 20 0.1 1g 1
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
print all > noise_totals.txt

* Small signal from the divider input
save v(fb) v(pg) v(mpon) v(vin) i(vcfb) i(vierr)
ac dec 20 0.1 1g
let gpath = -i(vcfb)/$&vsd
wrdata path.dat gpath v(fb) v(pg) v(vin)

* Small signal from the supply
alter vdiv acmag=0
alter vsup acmag=1
ac dec 20 0.1 1g
let gsupply = -i(vcfb)/$&vsd
wrdata supply.dat gsupply v(fb) v(pg) v(vin)

* One CKB cycle, then compare PG and MP with the operating point
* Average over the last 2 us, because at light load the on-level takes about 3 us to recover from the cycle.
tran 1n 5u
let gtran = -i(vcfb)/$&vsd
meas tran pgmean avg v(pg) from=3u to=5u
meas tran gmean avg gtran from=3u to=5u
meas tran pgswing pp v(pg) from=3u to=5u
meas tran pgmax max v(pg) from=100n to=300n
let pg_tran = pgmean
let g_tran = gmean
let pg_ring = pgswing
let pg_low_phase = pgmax
print pg_tran
print g_tran
print pg_ring
print pg_low_phase
.endc
