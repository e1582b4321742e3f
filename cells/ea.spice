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
* while the output clamp holds EAO. D1 runs at 1/10 of XM6's density, so at the fast corner
* x stops close above its working level and the amplifier leaves the clamp within 0.1 us.
* The ceiling device then leaks a few microamperes into the first stage at the fast corner,
* which moves VOUT by about -9 mV there.
XMD1 d1 d1 VIN VIN sg13_hv_pmos w=8u l=0.4u ng=1
XMD2 d2 d2 d1 VIN sg13_hv_pmos w=20u l=0.4u ng=2
XMDS d2 iea VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMXC VSS d2 x VIN sg13_hv_pmos w=40u l=0.4u ng=4

* First-stage floor, one PMOS diode below VIN shifted up by one NMOS VGS
* x may fall only until the second stage is well on, so the Miller cap cannot wind down
* while VOUT is above its target and IERR is zero. XMF1 runs at about 1.6 times XM6's density,
* and its gate closes the loop through XMF2, so f2 sits one VGS above the diode level and
* XMXF holds x 0.13 V under its working level at ff_hot. Its leak in regulation moves VOUT
* by +1 mV at ff_hot and by +2.6 mV at ss_cold.
XMF1 f2 f1 VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMF2 f2 f2 f1 VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMFS f1 iea VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMXF VIN f2 x VSS sg13_hv_nmos w=40u l=0.45u ng=4

* V-to-I replica at 1/4 scale, 15 uA, its gate sits where IERR reaches the clamp
* The clamp is 45 uA at ss_cold, 1.7 times the 26 uA that the extracted driver needs there at
* full load. Near the clamp the follower already takes part of EAO's sink and halves the
* amplifier's gain, which cost the rejection at the slow corner. It is 53 uA at ff_hot.
XRK1 VIN k1 VSS rppd w=2u l=57u
XRK2 k1 k2 VSS rppd w=2u l=57u
XRK3 k2 k3 VSS rppd w=2u l=57u
XRK4 k3 ksrc VSS rppd w=2u l=57u
XMK kg kg ksrc ksrc sg13_hv_pmos w=40u l=0.6u ng=4
XMKS kg iea VSS VSS sg13_hv_nmos w=44u l=2u ng=4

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
