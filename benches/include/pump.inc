* Whole pump with its bench sources
.include cells.inc
.include sources.inc

xdut vin 0 vout cft cfb clk vref ibias aurlock
