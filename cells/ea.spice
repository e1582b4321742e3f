* Error amplifier
.subckt ea VIN VSS VREF FB EAO iea

* Bias diode, 5 uA a finger at L 2u
XMB iea iea VSS VSS sg13_hv_nmos w=20u l=2u ng=2

* Tail and output sink from the bias diode
XMT tail iea VSS VSS sg13_hv_nmos w=40u l=2u ng=4
XMS EAO iea VSS VSS sg13_hv_nmos w=40u l=2u ng=4

* Input pair, 10 uA each in weak inversion
* The pair is not degenerated. Its gm rises by about 1.7 from hot to cold, which offsets
* part of the pump's lower gain at the low supply.
XM1 mir VREF tail VSS sg13_hv_nmos w=48u l=1u ng=8
XM2 x FB tail VSS sg13_hv_nmos w=48u l=1u ng=8

* Load mirror, wide for a low VSG at ss_cold
XM3 mir mir VIN VIN sg13_hv_pmos w=40u l=1u ng=4
XM4 x mir VIN VIN sg13_hv_pmos w=40u l=1u ng=4

* Second stage, 20 uA, short L to keep the first-stage pole high
XM6 EAO x VIN VIN sg13_hv_pmos w=32u l=0.4u ng=4

* Miller cap and nulling resistor
* Place the zero near 0.55 MHz, so the slow settling tail is about 0.3 us. Rz sets the gain
* above the zero, and the pump crosses near 2.3 MHz at its highest gain (fast corner, 1 mA).
XRZ x xz VSS rppd w=1u l=120u
XCC xz EAO cap_cmim w=81u l=81u

* First-stage ceiling, two diodes below VIN
* x may rise only until the second stage is nearly off, so the Miller cap cannot wind up
* while the output clamp holds EAO. D1 runs at XM6's density at 0.5 uA, and the ceiling
* device leaks about 0.2 uA into the first stage in normal operation.
XMD1 d1 d1 VIN VIN sg13_hv_pmos w=128u l=0.4u ng=16
XMD2 d2 d2 d1 VIN sg13_hv_pmos w=20u l=0.4u ng=2
XMDS d2 iea VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMXC VSS d2 x VIN sg13_hv_pmos w=40u l=0.4u ng=4

* V-to-I replica at 1/4 scale, 11.5 uA, its gate sits where IERR reaches the clamp
* The replica current is the difference of two mirrors, so it is kept large against the
* level shift's 5 uA and the clamp moves by only about 10 % over the corners.
XRK1 VIN k1 VSS rppd w=2u l=57u
XRK2 k1 k2 VSS rppd w=2u l=57u
XRK3 k2 k3 VSS rppd w=2u l=57u
XRK4 k3 ksrc VSS rppd w=2u l=57u
XMK kg kg ksrc ksrc sg13_hv_pmos w=30u l=0.6u ng=3
XMKS kg iea VSS VSS sg13_hv_nmos w=33u l=2u ng=3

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
XCP8 d2 VSS cparasitic c=10f
.ends ea
