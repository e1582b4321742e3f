* Feedback divider
.subckt fbdiv VOUT FB VSS

* Upper leg, 13 units of 40k
XRU1 VOUT u1 VSS rhigh w=1u l=27u
XRU2 u1 u2 VSS rhigh w=1u l=27u
XRU3 u2 u3 VSS rhigh w=1u l=27u
XRU4 u3 u4 VSS rhigh w=1u l=27u
XRU5 u4 u5 VSS rhigh w=1u l=27u
XRU6 u5 u6 VSS rhigh w=1u l=27u
XRU7 u6 u7 VSS rhigh w=1u l=27u
XRU8 u7 u8 VSS rhigh w=1u l=27u
XRU9 u8 u9 VSS rhigh w=1u l=27u
XRU10 u9 u10 VSS rhigh w=1u l=27u
XRU11 u10 u11 VSS rhigh w=1u l=27u
XRU12 u11 u12 VSS rhigh w=1u l=27u
XRU13 u12 FB VSS rhigh w=1u l=27u

* Lower leg, 12 units
XRL1 FB l1 VSS rhigh w=1u l=27u
XRL2 l1 l2 VSS rhigh w=1u l=27u
XRL3 l2 l3 VSS rhigh w=1u l=27u
XRL4 l3 l4 VSS rhigh w=1u l=27u
XRL5 l4 l5 VSS rhigh w=1u l=27u
XRL6 l5 l6 VSS rhigh w=1u l=27u
XRL7 l6 l7 VSS rhigh w=1u l=27u
XRL8 l7 l8 VSS rhigh w=1u l=27u
XRL9 l8 l9 VSS rhigh w=1u l=27u
XRL10 l9 l10 VSS rhigh w=1u l=27u
XRL11 l10 l11 VSS rhigh w=1u l=27u
XRL12 l11 VSS VSS rhigh w=1u l=27u

* Feed-forward cap, lead centred near 3 MHz
XCFF VOUT FB cap_cmim w=9u l=9u

* Wire loads
XCP0 FB VSS cparasitic c=20f
XCP1 VOUT VSS cparasitic c=20f
.ends fbdiv
