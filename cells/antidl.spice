* Anti-deadlock pulse
.subckt antidl VIN VSS CKB DISL DISR IADL

* Fast complement
XMinvn ckbn CKB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMinvp ckbn CKB VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* Delay chain, three slow stages for about 2 ns
XMd1n d1 CKB VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMd1p d1 CKB VIN VIN sg13_hv_pmos w=2u l=1u ng=1
XMd2n d2 d1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMd2p d2 d1 VIN VIN sg13_hv_pmos w=2u l=1u ng=1
XMd3n late_n d2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMd3p late_n d2 VIN VIN sg13_hv_pmos w=2u l=1u ng=1
XMd4n late_p late_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMd4p late_p late_n VIN VIN sg13_hv_pmos w=2u l=0.4u ng=1

* Reference, 5 uA
XMref IADL IADL VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XCref IADL VSS cap_cmim w=12u l=12u

* Rising edge pulls DISR, 40 x reference (200 uA) while CKB is high and its late copy still low
XMmr mr IADL VSS VSS sg13_hv_nmos w=80u l=0.6u ng=8
XMsr1 sr CKB mr VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMsr2 DISR late_n sr VSS sg13_hv_nmos w=8u l=0.45u ng=2

* Falling edge pulls DISL the same way while CKB is low and its late copy still high
XMml ml IADL VSS VSS sg13_hv_nmos w=80u l=0.6u ng=8
XMsl1 sl ckbn ml VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMsl2 DISL late_p sl VSS sg13_hv_nmos w=8u l=0.45u ng=2
.ends antidl
