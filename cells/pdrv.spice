* P-channel driver
.subckt pdrv VIN VSS VOUT CKB IERR PG MPON ILAT IBUF IADL

* Bias mirrors
XMlatd ILAT ILAT VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMtail tail ILAT VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMbufd IBUF IBUF VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMbufn pbias IBUF VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMbufp pbias pbias VIN VIN sg13_hv_pmos w=4u l=1u ng=1

* On-level generator
* Size the replica as one of MP's 100 fingers and R1 for about 0.15 V at 45 uA, so MP copies IERR near 1:100.
XR1 VIN rsrc VSS rppd w=1u l=12u
XMrep IERR von rsrc rsrc sg13_hv_pmos w=10u l=0.4u ng=1

* Standing sink on the replica drain sets MP's floor at zero IERR
XMfloor IERR IBUF VSS VSS sg13_hv_nmos w=0.4u l=4u ng=1

* Sinking buffer on VON
* The replica's shortfall against IERR is taken by the diode, mirrored 40 x and sunk from VON.
XMqd IERR IERR VIN VIN sg13_hv_pmos w=2u l=1u ng=1
XMqm sinkg IERR VIN VIN sg13_hv_pmos w=2u l=1u ng=1
XMsd sinkg sinkg VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMsink von sinkg VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
XMpull von pbias VIN VIN sg13_hv_pmos w=0.4u l=1u ng=1
* Size the reservoir at 26 pF (20 x MP's gate) to keep each charge dump under 5 % of the PG swing.
XCres von VIN cap_cmim w=132u l=132u

* Clock input
XMckn ckbn CKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMckp ckbn CKB VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* Latch, 4 uA tail
XMinl disl ckbn tail VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMinr disr CKB tail VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMcll disl disl VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMclr disr disr VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMxl disl disr VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMxr disr disl VIN VIN sg13_hv_pmos w=1u l=1u ng=1
xadl VIN VSS CKB disl disr IADL antidl

* Latch to full swing
XMol lsa disl VIN VIN sg13_hv_pmos w=2u l=1u ng=1
XMna lsa lsa VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMor st disr VIN VIN sg13_hv_pmos w=2u l=1u ng=1
XMnb st lsa VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMs1n stn st VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMs1p stn st VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMs2n ston stn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMs2p ston stn VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* Pull-up gate, on only after the switch is off
* The switch gate drives the NOR directly, its 2.5 V level simply keeps the PMOS off.
XMr1n puor ston VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMr2n puor swg VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMr1p puor1 ston VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMr2p puor swg puor1 VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMpgn pug puor VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMpgp pug puor VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1

* Switch request, on only after the pull-up is off
XMa1n swn ston nand1 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMa2n nand1 pug VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMa1p swn ston VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMa2p swn pug VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMrqn swin swn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMrqp swin swn VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* Level shifter into the VOUT domain
* The switch gate swings to VOUT, not to a VIN/VOUT selector: a selector has a dead zone while VOUT is
* within a threshold of VIN, and its well diode then leaves the gate one junction below VIN at start-up.
XMlsa lsn swin VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMlsb lsp swn VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMlpa lsn lsp VOUT VOUT sg13_hv_pmos w=0.5u l=0.4u ng=1
XMlpb lsp lsn VOUT VOUT sg13_hv_pmos w=0.5u l=0.4u ng=1
XMh1n swgn lsp VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMh1p swgn lsp VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1
XMh2n swg swgn VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMh2p swg swgn VOUT VOUT sg13_hv_pmos w=4u l=0.4u ng=1

* Switch state back into VIN logic
XMf1n swfbn swg VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMf1p swfbn swg VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMf2n MPON swfbn VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMf2p MPON swfbn VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1

* Output stage, 40 um each for PG edges under 2.5 ns into 1.4 pF
XMpu PG pug VIN VIN sg13_hv_pmos w=40u l=0.4u ng=4
XMsw PG swg von VSS sg13_hv_nmos w=40u l=0.45u ng=4

* Wire loads
XCPvon von VSS cparasitic c=50f
XCPierr IERR VSS cparasitic c=20f
XCPsink sinkg VSS cparasitic c=10f
XCPdisl disl VSS cparasitic c=15f
XCPdisr disr VSS cparasitic c=15f
XCPst st VSS cparasitic c=5f
XCPpug pug VSS cparasitic c=20f
XCPswg swg VSS cparasitic c=20f
XCPlsn lsn VSS cparasitic c=5f
XCPlsp lsp VSS cparasitic c=5f
XCPpg PG VSS cparasitic c=30f
.ends pdrv
