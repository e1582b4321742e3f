* Aurlock top cell
.subckt aurlock VIN VSS VOUT CFT CFB CLK VREF IBIAS

* Bias
xbias VIN VSS IBIAS iea ilat ibuf iadl iss bias

* Regulation path
xdiv VOUT fb VSS fbdiv
xss VIN VSS VOUT VREF fb rel vrs iss sstart
xea VIN VSS vrs fb eao iea ea
xvi VIN VSS eao ierr vi

* Switch drivers and phases
xpdrv VIN VSS VOUT ckb ierr pg mpon ilat ibuf iadl pdrv
xndrv VIN VSS cka ng ndrv
xclk VIN VSS VOUT CLK mpon ng gc go cka ckb rel clkgen
xls VIN VOUT VSS cka ckb rel gc go lsout

* Power switches
xsw VIN VSS CFB CFT VOUT pg ng gc go switches

* Output precharge until the release
xprech VIN VSS VOUT rel prech
.ends aurlock
