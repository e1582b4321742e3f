* N-switch driver
.subckt ndrv VIN VSS CKA NG

* Stage 1, small load on CKA
XM1P n1 CKA VIN VIN sg13_hv_pmos w=3u l=0.4u ng=1
XM1N n1 CKA VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1

* Stage 2, fan-out near 3
XM2P n2 n1 VIN VIN sg13_hv_pmos w=9u l=0.4u ng=2
XM2N n2 n1 VSS VSS sg13_hv_nmos w=4.5u l=0.45u ng=1

* Stage 3
XM3P n3 n2 VIN VIN sg13_hv_pmos w=24u l=0.4u ng=4
XM3N n3 n2 VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2

* Stage 4 into the 0.35 pF gate of MN
XM4P NG n3 VIN VIN sg13_hv_pmos w=64u l=0.4u ng=8
XM4N NG n3 VSS VSS sg13_hv_nmos w=32u l=0.45u ng=4

* Wire loads
XC1 n1 VSS cparasitic c=5f
XC2 n2 VSS cparasitic c=8f
XC3 n3 VSS cparasitic c=15f
XC4 NG VSS cparasitic c=30f
.ends ndrv
