* Soft-start reference
* The amplifier compares FB with VRS. VRS follows FB until the release, is kicked about 0.2 V
* above it at the release, then ramps on 1 uA into its cap until the follower's pair balances
* at VREF, about 1.3 us after the release.
.subckt sstart VIN VSS VOUT VREF FB REL VRS iss

* Release inverter
XMIP relb REL VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMIN relb REL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Preset to FB until the release
* A transmission gate, because FB sits near both thresholds (about 0.6 V) at the release. At
* ss_cold the PMOS does not conduct (its source-gate voltage is FB) and the NMOS is about
* 0.8 MOhm, so VRS trails FB by about 25 mV at the release there (design review, R52).
XMPN VRS relb FB VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMPP VRS REL FB VIN sg13_hv_pmos w=2u l=0.4u ng=1

* Top cap of the divider copy, from VOUT
* With the ramp cap it repeats the divider's 12/25, so VRS follows VOUT while the supply
* ramps and FB's 250 kOhm sees no lag from the ramp cap. From the release its plate floats
* and keeps its charge.
* The switch is an NMOS alone because the plate rises above VIN with VOUT.
XCT VOUT top cap_cmim w=38u l=38u
XMTN top relb VRS VSS sg13_hv_nmos w=20u l=0.45u ng=2

* Bias diode, 1 uA at L 4u
XMB iss iss VSS VSS sg13_hv_nmos w=8u l=4u ng=1

* Tail, 1 uA, sets the ramp with the ramp cap
XMT tail iss VSS VSS sg13_hv_nmos w=8u l=4u ng=1

* Input pair, 0.5 uA each in weak inversion
* L 4u keeps the offset from the unequal drain voltages near 1 mV, and the area
* (160 um2) holds the pair's own mismatch offset near 0.9 mV at one sigma.
XM1 mir VREF tail VSS sg13_hv_nmos w=40u l=4u ng=4
XM2 VRS VRS tail VSS sg13_hv_nmos w=40u l=4u ng=4

* Load mirror, low density for headroom at 1.45 V with VRS at 1.2 V
* Keep the gate area small. At 40u/4u the mirror's gate followed VIN up through its own
* capacitance and took 0.4 us to settle after the supply ramp, and VRS stalled there. The
* smaller mirror adds its own mismatch to the offset of VRS in regulation.
XM3 mir mir VIN VIN sg13_hv_pmos w=10u l=1u ng=1
XM4 src mir VIN VIN sg13_hv_pmos w=10u l=1u ng=1

* Output switch, open until the release
* The mirror runs from the start, so the ramp begins at the release without waiting
* for the mirror's gate to charge.
XMOS src relb VRS VIN sg13_hv_pmos w=4u l=0.4u ng=1

* Ramp cap, 1 uA into about 2.3 pF with the gates and the kick cap
* The ramp runs at 0.38 V/us at ss_cold and 0.53 V/us at ff_hot. A ramp of 0.24 V/us let FB
* overtake VRS once the amplifier had caught up, and IERR fell to zero with VOUT near 1.6 V.
* The ramp and kick cap areas add up to what the divider copy needs, so a larger kick cap
* takes its area from the ramp cap.
XCR VRS VSS cap_cmim w=32.4u l=32.4u

* Kick of about 0.2 V at the release
* The amplifier's pair starves its tail while both inputs sit near 0.55 V. With a kick of
* 40 mV IERR stayed near zero for 0.3 us after the release with VOUT near 1.1 V, where the
* driver's on-level switches have no drive. The kick is set between two failures: with 15u
* the first PG pulses after the late release at ss_cold came after the 10 ns of the on-level
* test (1 and 2 missed cycles); with 18u the pump at ff_hot outran the ramp, IERR fell to zero
* with FB above VRS, and VOUT dipped to 2.369 V with no load.
* The kick cap is lifted from VSS to VREF, not to VIN, so no supply ripple reaches VRS. It
* follows relb, so the preset switches are open before it lands.
* XMKP has its well on VREF, because VREF is up from the start while VIN still ramps.
XMKP kick relb VREF VREF sg13_hv_pmos w=4u l=0.4u ng=1
XMKN kick relb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XCK kick VRS cap_cmim w=17.2u l=17.2u

* Wire loads
XCP0 mir VSS cparasitic c=10f
XCP1 tail VSS cparasitic c=10f
XCP2 src VSS cparasitic c=10f
XCP3 top VSS cparasitic c=10f
XCP4 iss VSS cparasitic c=20f
XCP5 kick VSS cparasitic c=5f
.ends sstart
