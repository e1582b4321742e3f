* Bias distribution
.subckt bias VIN VSS IBIAS iea ilat ibuf iadl iss

* Master diode and its sink, 5 uA a finger at L 2u
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=20u l=2u ng=2
XMN1 pgate IBIAS VSS VSS sg13_hv_nmos w=20u l=2u ng=2

* PMOS diode, 1 uA a 4u finger at L 2u for output resistance
XMP0 pgate pgate VIN VIN sg13_hv_pmos w=40u l=2u ng=10

* Tail sources
XMP1 iea pgate VIN VIN sg13_hv_pmos w=40u l=2u ng=10
XMP2 ilat pgate VIN VIN sg13_hv_pmos w=16u l=2u ng=4
XMP3 ibuf pgate VIN VIN sg13_hv_pmos w=40u l=2u ng=10
XMP4 iadl pgate VIN VIN sg13_hv_pmos w=20u l=2u ng=5
* Soft-start bias, one finger, 1 uA
XMP5 iss pgate VIN VIN sg13_hv_pmos w=4u l=2u ng=1

* Wire loads
XCP0 IBIAS VSS cparasitic c=30f
XCP1 pgate VSS cparasitic c=60f
XCP2 iea VSS cparasitic c=40f
XCP3 ilat VSS cparasitic c=80f
XCP4 ibuf VSS cparasitic c=80f
XCP5 iadl VSS cparasitic c=80f
XCP6 iss VSS cparasitic c=40f
.ends bias
