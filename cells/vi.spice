* Error voltage to current
.subckt vi VIN VSS EAO IERR

* Follower on R_VI, referred to VIN
XRV VIN src VSS rppd w=2u l=57u
XMF dn EAO src src sg13_hv_pmos w=120u l=0.6u ng=10

* Bleed on the mirror diode
* The bleed keeps about 7 uA in the follower at zero IERR, so its 1/gm stays small against
* R_VI and the V-to-I gain at light load is near its full-load value. rhigh's falling
* resistance tracks the diode's falling VGS over temperature.
XRB dn VSS VSS rhigh w=1u l=62u

* Output mirror, L 1u for accuracy down to a few uA
XMND dn dn VSS VSS sg13_hv_nmos w=40u l=1u ng=4
XMNO IERR dn VSS VSS sg13_hv_nmos w=40u l=1u ng=4

* Wire loads
XCP0 src VSS cparasitic c=20f
XCP1 dn VSS cparasitic c=20f
XCP2 IERR VSS cparasitic c=50f
XCP3 EAO VSS cparasitic c=20f
.ends vi
