* The cells of bench bench
* pdrv, extracted by Magic
.subckt pdrv VIN VSS PG
X0 PG VIN VIN VIN sg13_hv_pmos w=2u l=0.4u
.ends pdrv
* bias
.subckt bias VIN VSS IBIAS
X0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=1u
.ends bias
