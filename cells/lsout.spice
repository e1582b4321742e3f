* Output level shifters
.subckt lsout VIN VOUT VSS CKA CKB REL GC GO

* Precharge hold
* force follows the clock generator's one-shot release, so that MC and MO are
* let go in the same CLK-low phase in which the pump starts and are never
* held on again while it runs.
XMFP force REL VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMFN force REL VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* Input NOR gates, both shifter inputs held by force
XMIA1 ckaf force VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMIA2 ckan CKA ckaf VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMIA3 ckan CKA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMIA4 ckan force VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMIB1 ckbf force VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMIB2 ckbn CKB ckbf VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMIB3 ckbn CKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMIB4 ckbn force VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Shifter for GC, NMOS four times the width of the cross-coupled PMOS to flip at ss_cold
* The input-side PMOS (XMSA3, XMSB3) is 4 um long and its partner 0.4 um: the latch's loop gain falls about
* tenfold, so that a flip inside one 0.3 to 1 ns simulator step sends Newton into the PSP model's NaN range
* far less often ("timestep too small" at vin: no stop in 192 ramp runs against 5 with both at 0.4 um,
* Design failures document), while the 0.4 um partner keeps the turn-on edges of GC and GO within 0.13 ns.
XMSA1 xa CKA VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMSA2 ya ckan VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMSA3 xa ya VOUT VOUT sg13_hv_pmos w=1u l=4u ng=1
XMSA4 ya xa VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1
XMSA5 xa force VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* GC buffer, into the 0.62 pF gate of MC
XMGA1P ga1 ya VOUT VOUT sg13_hv_pmos w=2.4u l=0.4u ng=1
XMGA1N ga1 ya VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XMGA2P ga2 ga1 VOUT VOUT sg13_hv_pmos w=10u l=0.4u ng=2
XMGA2N ga2 ga1 VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMGA3P GC ga2 VOUT VOUT sg13_hv_pmos w=40u l=0.4u ng=4
XMGA3N GC ga2 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=2
* Turns MC on over about 120 ns as force rises with the supply, so that MO's
* well can follow CFT at -40 C.
XMGA4 GC force VSS VSS sg13_hv_nmos w=1u l=1.5u ng=1

* Shifter for GO, the same latch as for GC
XMSB1 xb CKB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMSB2 yb ckbn VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMSB3 xb yb VOUT VOUT sg13_hv_pmos w=1u l=4u ng=1
XMSB4 yb xb VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1
XMSB5 xb force VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* GO buffer, into the 0.56 pF gate of MO
XMGB1P gb1 yb VOUT VOUT sg13_hv_pmos w=2.4u l=0.4u ng=1
XMGB1N gb1 yb VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XMGB2P gb2 gb1 VOUT VOUT sg13_hv_pmos w=10u l=0.4u ng=2
XMGB2N gb2 gb1 VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1
XMGB3P GO gb2 VOUT VOUT sg13_hv_pmos w=36u l=0.4u ng=4
XMGB3N GO gb2 VSS VSS sg13_hv_nmos w=18u l=0.45u ng=2
XMGB4 GO force VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* Wire loads
XCFC force VSS cparasitic c=15f
XCIA ckan VSS cparasitic c=5f
XCIB ckbn VSS cparasitic c=5f
XCXA xa VSS cparasitic c=5f
XCYA ya VSS cparasitic c=5f
XCXB xb VSS cparasitic c=5f
XCYB yb VSS cparasitic c=5f
XCA1 ga1 VSS cparasitic c=5f
XCA2 ga2 VSS cparasitic c=10f
XCB1 gb1 VSS cparasitic c=5f
XCB2 gb2 VSS cparasitic c=10f
XCGC GC VSS cparasitic c=40f
XCGO GO VSS cparasitic c=40f
.ends lsout
