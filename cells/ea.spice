* Error amplifier
.subckt ea VIN VSS VREF FB EAO iea

* Bias diode, 5 uA a finger at L 2u
XMB iea iea VSS VSS sg13_hv_nmos w=20u l=2u ng=2

* Tail and output sink from the bias diode
XMT tail iea VSS VSS sg13_hv_nmos w=20u l=2u ng=2
XMS EAO iea VSS VSS sg13_hv_nmos w=40u l=2u ng=4

* Input pair, 5 uA each, degenerated so the gain tracks resistor ratios
XM1 mir VREF s1 VSS sg13_hv_nmos w=48u l=1u ng=8
XM2 x FB s2 VSS sg13_hv_nmos w=48u l=1u ng=8
XRS1 s1 tail VSS rppd w=2u l=19u
XRS2 s2 tail VSS rppd w=2u l=19u

* Load mirror, wide for a low VSG at ss_cold
XM3 mir mir VIN VIN sg13_hv_pmos w=40u l=1u ng=4
XM4 x mir VIN VIN sg13_hv_pmos w=40u l=1u ng=4

* Second stage, 20 uA, short L to keep the first-stage pole high
XM6 EAO x VIN VIN sg13_hv_pmos w=32u l=0.4u ng=4

* Miller cap and nulling resistor, zero near 0.3 MHz
* Rz sets the gain above the zero, so the loop crosses near 1.3 MHz at 0.1 mA and 2.6 MHz at 1 mA.
XRZ x xz VSS rppd w=1u l=260u
XCC xz EAO cap_cmim w=109u l=109u

* V-to-I replica at 1/12 scale, its gate sits where IERR reaches 60 uA
XRK1 VIN k1 VSS rppd w=2u l=38u
XRK2 k1 k2 VSS rppd w=2u l=38u
XRK3 k2 k3 VSS rppd w=2u l=38u
XRK4 k3 k4 VSS rppd w=2u l=38u
XRK5 k4 k5 VSS rppd w=2u l=38u
XRK6 k5 k6 VSS rppd w=2u l=38u
XRK7 k6 k7 VSS rppd w=2u l=38u
XRK8 k7 k8 VSS rppd w=2u l=38u
XRK9 k8 k9 VSS rppd w=2u l=38u
XRK10 k9 k10 VSS rppd w=2u l=38u
XRK11 k10 k11 VSS rppd w=2u l=38u
XRK12 k11 ksrc VSS rppd w=2u l=38u
XMK kg kg ksrc ksrc sg13_hv_pmos w=10u l=0.6u ng=1
XMKS kg iea VSS VSS sg13_hv_nmos w=20u l=2u ng=2

* Level shift by one NMOS VGS at the clamp's own current density
XMPS kp iea VSS VSS sg13_hv_nmos w=10u l=2u ng=1
XMPR kp kp VIN VIN sg13_hv_pmos w=24u l=1u ng=2
XMPC kc kp VIN VIN sg13_hv_pmos w=24u l=1u ng=2
XMNR kc kc kg VSS sg13_hv_nmos w=8u l=1u ng=2

* Clamp follower, takes over the 20 uA sink when EAO falls to the replica gate
XMCL VIN kc EAO VSS sg13_hv_nmos w=32u l=1u ng=8

* Wire loads
XCP0 x VSS cparasitic c=10f
XCP1 mir VSS cparasitic c=10f
XCP2 tail VSS cparasitic c=10f
XCP3 EAO VSS cparasitic c=30f
XCP4 iea VSS cparasitic c=20f
XCP5 kc VSS cparasitic c=10f
XCP6 kg VSS cparasitic c=10f
XCP7 FB VSS cparasitic c=10f
.ends ea
