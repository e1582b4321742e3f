* Error voltage to current
.subckt vi VIN VSS EAO IERR

* Follower on R_VI, referred to VIN, 60 uA at 0.3 V drop
XRV VIN src VSS rppd w=2u l=38u
XMF dn EAO src src sg13_hv_pmos w=120u l=0.6u ng=10

* Output mirror, L 1u for accuracy down to a few uA
XMND dn dn VSS VSS sg13_hv_nmos w=40u l=1u ng=4
XMNO IERR dn VSS VSS sg13_hv_nmos w=40u l=1u ng=4

* Wire loads
XCP0 src VSS cparasitic c=20f
XCP1 dn VSS cparasitic c=20f
XCP2 IERR VSS cparasitic c=50f
XCP3 EAO VSS cparasitic c=20f
.ends vi
