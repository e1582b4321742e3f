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
* The cross pair is about eight times the diodes, so the released node recovers quickly
* once the pulse has pulled the other one down. It then holds about 30 uA against the
* 4 uA tail, so the latch cannot flip without the pulse.
XMinl disl ckbn tail VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMinr disr CKB tail VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMcll disl disl VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMclr disr disr VIN VIN sg13_hv_pmos w=1u l=1u ng=1
XMxl disl disr VIN VIN sg13_hv_pmos w=3u l=0.4u ng=1
XMxr disr disl VIN VIN sg13_hv_pmos w=3u l=0.4u ng=1
xadl VIN VSS CKB disl disr IADL antidl

* Latch readout, small gates on the latch node then 12 um for the pull-up NAND
* The low latch node sits one diode drop below VIN, under the inverter's trip point.
XMrdn req disr VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMrdp req disr VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMrqn reqn req VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
XMrqp reqn req VIN VIN sg13_hv_pmos w=12u l=0.4u ng=2

* Switch clear from the falling DISL, tapered 1:3:9 into XMswr
* This path reads the node that the pulse pulls down, so the switch starts to turn off
* before DISR has recovered.
XMc1n rel disl VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMc1p rel disl VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMc2n reln rel VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMc2p reln rel VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMc3n clr reln VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
XMc3p clr reln VIN VIN sg13_hv_pmos w=12u l=0.4u ng=2

* Switch-off sense, 4:1 for a trip near 0.7 V
XMson swoff swg VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMsop swoff swg VIN VIN sg13_hv_pmos w=8u l=0.4u ng=1

* Pull-up gate, on only in phase A with the switch off, sized for 0.3 ns into XMpu
XMpa1 pug reqn pugm VSS sg13_hv_nmos w=16u l=0.45u ng=2
XMpa2 pugm swoff VSS VSS sg13_hv_nmos w=16u l=0.45u ng=2
XMpb1 pug reqn VIN VIN sg13_hv_pmos w=12u l=0.4u ng=2
XMpb2 pug swoff VIN VIN sg13_hv_pmos w=6u l=0.4u ng=1

* Switch gate latch in the VOUT domain
* The swg node itself is one side of the level shifter. It is set only with the pull-up
* gate high and DISL high, so the set stack is already off when XMswr starts to clear.
* XMswr must beat XMswp by about 3 to 1, and XMswp charges the 40 um switch in 0.3 ns.
XMsws1 swgb req swsm VSS sg13_hv_nmos w=6u l=0.45u ng=1
XMsws2 swsm pug swsl VSS sg13_hv_nmos w=6u l=0.45u ng=1
XMsws3 swsl disl VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1
XMswb swgb swg VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1
XMswp swg swgb VOUT VOUT sg13_hv_pmos w=8u l=0.4u ng=2
XMswr swg clr VSS VSS sg13_hv_nmos w=24u l=0.45u ng=4

* MP state for clkgen, minimum gates
* MPON falls only once PG has passed the threshold of a small copy of MP, so that MN
* cannot turn on while MP still conducts.
XMdp pgl PG VIN VIN sg13_hv_pmos w=6u l=0.4u ng=1
XMdn pgl PG VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMhn pgh pgl VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMhp pgh pgl VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMm1n MPON pgh mpm VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMm2n mpm swoff VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMm1p MPON pgh VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1
XMm2p MPON swoff VIN VIN sg13_hv_pmos w=4u l=0.4u ng=1

* VIN-domain copy of the switch gate, the same set and clear terms
* During precharge VOUT is below VIN, so this copy carries the switch until the pump has started.
XMva1 swvn req swv1 VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMva2 swv1 pug swv2 VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMva3 swv2 reln VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMvb1 swvn req VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMvb2 swvn pug VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMvb3 swvn reln VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1
XMvon swv swvn VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMvop swv swvn VIN VIN sg13_hv_pmos w=8u l=0.4u ng=1

* Output stage, pull-up 80 um for a 0.6 ns rise to mid-swing into 1.4 pF
XMpu PG pug VIN VIN sg13_hv_pmos w=80u l=0.4u ng=8
XMsw PG swg von VSS sg13_hv_nmos w=40u l=0.45u ng=4
XMsv PG swv von VSS sg13_hv_nmos w=40u l=0.45u ng=4
.ends pdrv
