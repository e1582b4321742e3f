* Non-overlapping clock generator
.subckt clkgen VIN VSS VOUT CLK MPON NG GC GO CKA CKB REL

* Clock input buffer
XMC1P clkn CLK VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMC1N clkn CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMC2P clkp clkn VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMC2N clkp clkn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Switch state sense
XMS1P ngn NG VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMS1N ngn NG VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMS2P mponn MPON VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMS2N mponn MPON VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* GC and GO sense
* These gates read VOUT-domain levels from VIN. A high input above VIN only
* reverse-biases the PMOS, so no current flows.
XMS3P gcn GC VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMS3N gcn GC VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMS4P gon GO VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMS4N gon GO VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* VOUT detector
* ready is low, and both phases are held off, until VOUT is close to VIN. With
* the precharge switch the trip is set by the VIN that the detector needs
* (about 1.34 V at ss_cold), not by its offset, so the 8:1 pair keeps the
* offset small.
XMDB nb VIN VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1
XMDR nb nb VIN VIN sg13_hv_pmos w=1u l=2u ng=1
XMDC det VIN VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1
XMDS det nb VOUT VOUT sg13_hv_pmos w=4u l=1u ng=1
XMRP detn det VIN VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMRN detn det VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Release held once taken
* ready stays high after REL rises, so a sag of VOUT below the detector's
* trip can never return the pump to precharge.
XMQP ready detn VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMQQ ready latn VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMQN ready detn rs VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMQM rs latn VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* Precharge release latch, open while CLK is low
* CKB is low whenever CLK is low, so a release cannot start a runt phase B.
XMLTN REL clkn ready VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMLTP REL clkp ready VIN sg13_hv_pmos w=1u l=0.4u ng=1
XMLIP latn REL VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMLIN latn REL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMLKP lk1 latn VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMLKQ REL clkn lk1 VIN sg13_hv_pmos w=1u l=1u ng=1
XMLKN REL clkp lk2 VSS sg13_hv_nmos w=1u l=1u ng=1
XMLKM lk2 latn VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* Phase B enable, MC off and precharge released
* Holding CKB low until the release keeps MP off while MC and MO precharge
* VOUT, so CF is never shorted through MP and MC.
XMB1P gcm gcn VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMB1Q gcok latn gcm VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMB1N gcok gcn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB1M gcok latn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Phase A enable, MO off and precharge released
* MN stays off during precharge too. CFB then floats, CF takes no charge and CFT
* stays near VIN, so MO keeps its drive through the whole precharge.
XMB2P gom gon VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMB2Q gook latn gom VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMB2N gook gon VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB2M gook latn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Phase B gate, CKB = CLK and MN off and MC off
XMP1P ckbn clkp VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMP2P ckbn ngn VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMP3P ckbn gcok VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMP1N ckbn clkp pb1 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMP2N pb1 ngn pb2 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMP3N pb2 gcok VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMP4P CKB ckbn VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMP4N CKB ckbn VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* Phase A gate, CKA = not CLK and MP off and MO off
XMA1P ckan clkn VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMA2P ckan mponn VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMA3P ckan gook VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMA1N ckan clkn pa1 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMA2N pa1 mponn pa2 VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMA3N pa2 gook VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMA4P CKA ckan VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMA4N CKA ckan VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* Wire loads
XCC1 clkn VSS cparasitic c=5f
XCC2 clkp VSS cparasitic c=5f
XCS1 ngn VSS cparasitic c=5f
XCS2 mponn VSS cparasitic c=5f
XCS3 gcn VSS cparasitic c=5f
XCS4 gon VSS cparasitic c=5f
XCDT det VSS cparasitic c=5f
XCDB nb VSS cparasitic c=5f
XCDN detn VSS cparasitic c=5f
XCRD ready VSS cparasitic c=5f
XCLT REL VSS cparasitic c=5f
XCLN latn VSS cparasitic c=5f
XCB1 gcok VSS cparasitic c=5f
XCB2 gook VSS cparasitic c=5f
XCPB ckbn VSS cparasitic c=5f
XCPA ckan VSS cparasitic c=5f
XCKB CKB VSS cparasitic c=20f
XCKA CKA VSS cparasitic c=20f
.ends clkgen
