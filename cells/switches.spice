* Power switches
.subckt switches VIN VSS CFB CFT VOUT PG NG GC GO

* MP, 20 Ohm at full IERR with PG at 0.3 V at ss_cold
XMP CFB PG VIN VIN sg13_hv_pmos w=1000u l=0.4u ng=100

* MN, 14.5 Ohm at ss_cold and 17 Ohm at ff_hot with VGS = VIN
XMN CFB NG VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20

* MC, 29 Ohm at ss_cold with VSG = VIN only
XMC CFT GC VIN wellc sg13_hv_pmos w=400u l=0.4u ng=40

* MC well selector, XMCA wide to hold the well at VIN during the supply ramp
XMCA wellc CFT VIN wellc sg13_hv_pmos w=40u l=0.4u ng=8
XMCB wellc VIN CFT wellc sg13_hv_pmos w=10u l=0.4u ng=2

* MC well, phase-gated
* The cross-coupled pair leaves the well a threshold behind a fast edge of
* CFT, so GC and GO also tie it to the right terminal in each phase.
XMCC wellc GC VIN wellc sg13_hv_pmos w=10u l=0.4u ng=2
XMCD wellc GO CFT wellc sg13_hv_pmos w=10u l=0.4u ng=2

* MO, 18 Ohm at ss_cold with VSG near 2.5 V
XMO VOUT GO CFT wello sg13_hv_pmos w=360u l=0.4u ng=36

* MO well selector
* XMOA is wide because it runs subthreshold when MC turns on at 0.6 us of the
* supply ramp at -40 C, and the well must still follow CFT.
XMOA wello VOUT CFT wello sg13_hv_pmos w=120u l=0.4u ng=24
XMOB wello CFT VOUT wello sg13_hv_pmos w=10u l=0.4u ng=2

* MO well, phase-gated
XMOC wello GO CFT wello sg13_hv_pmos w=10u l=0.4u ng=2
XMOD wello GC VOUT wello sg13_hv_pmos w=10u l=0.4u ng=2

* N-well to substrate, estimated from the switch areas
XCWC wellc VSS cparasitic c=150f
XCWO wello VSS cparasitic c=130f

* Wire loads
XCPG PG VSS cparasitic c=80f
XCNG NG VSS cparasitic c=40f
XCGC GC VSS cparasitic c=40f
XCGO GO VSS cparasitic c=40f
XCFB CFB VSS cparasitic c=60f
XCFT CFT VSS cparasitic c=50f
XCVO VOUT VSS cparasitic c=50f
.ends switches
