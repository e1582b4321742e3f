* N-switch driver
.subckt ndrv VIN VSS CKA NG

* Stage 1, fan-out near 2 on CKA
* Two stages behind the 12 um CKA inverter, not four behind a 4 um one, so that NG follows MPON's
* fall about 1.9 ns sooner at ss and 125 C and phase A keeps that time.
XM1P n1 CKA VIN VIN sg13_hv_pmos w=24u l=0.4u ng=3
XM1N n1 CKA VSS VSS sg13_hv_nmos w=12u l=0.45u ng=2

* Stage 2 into the 0.7 pF gate of MN
XM2P NG n1 VIN VIN sg13_hv_pmos w=128u l=0.4u ng=16
XM2N NG n1 VSS VSS sg13_hv_nmos w=64u l=0.45u ng=8

* Wire loads
XC1 n1 VSS cparasitic c=10f
XC4 NG VSS cparasitic c=30f
.ends ndrv
