* Output precharge switch
.subckt prech VIN VSS VOUT REL

* Release inverter
XMIP reln REL VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMIN reln REL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Gate level shifter into the VOUT domain
* gate is held at VSS by XMGD until the release, then at VOUT by XMGU.
* XMGU only starts once XMXD has pulled gatex down, so it never fights XMGD
* and can be wide enough to close the switch within a few nanoseconds.
XMGD gate reln VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMXD gatex REL VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMGU gate gatex VOUT VOUT sg13_hv_pmos w=16u l=0.4u ng=2
XMXU gatex gate VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1

* Precharge switch, VSG = VIN until the release
XMS VOUT gate VIN well sg13_hv_pmos w=800u l=0.4u ng=80

* Well at VIN during precharge, at VOUT from the release on
* A selector of the higher terminal would leave the well floating while VOUT
* trails VIN by less than a threshold, so the two ties are gated by the
* switch state instead. XMWA is wide to keep the well up with VIN at -40 C,
* where it runs below threshold early in the supply ramp.
XMWA well gate VIN well sg13_hv_pmos w=40u l=0.4u ng=8
XMWB well gatex VOUT well sg13_hv_pmos w=20u l=0.4u ng=4

* Well coupled to VIN
* Below a threshold at -40 C neither tie conducts, and the well's own
* capacitance to substrate held it 0.45 V under the rising VIN until the
* source junction took over. About 1.3 pF to VIN brings that under 0.25 V.
XCWV VIN well cap_cmim w=30u l=30u

* N-well to substrate, estimated from the switch area
XCW well VSS cparasitic c=250f

* Wire loads
XCRN reln VSS cparasitic c=5f
XCGX gatex VSS cparasitic c=5f
XCGT gate VSS cparasitic c=40f
.ends prech
