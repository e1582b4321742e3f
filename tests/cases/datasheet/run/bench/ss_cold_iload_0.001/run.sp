* run at tt, 1.5 V, 27 C
.include cells.spice
.subckt aurlock VIN VSS PG IBIAS
xbias VIN VSS IBIAS bias
xpdrv VIN VSS PG pdrv
.ends aurlock
xdut vin 0 pg ibias aurlock
.end
