* Aurlock cells
.include ../../cells/bias.spice
.include ../../cells/fbdiv.spice
.include ../../cells/ea.spice
.include ../../cells/sstart.spice
.include ../../cells/vi.spice
.include ../../cells/antidl.spice
.include ../../cells/pdrv.spice
.include ../../cells/ndrv.spice
.include ../../cells/clkgen.spice
.include ../../cells/lsout.spice
.include ../../cells/switches.spice
.include ../../cells/prech.spice
.include ../../cells/aurlock.spice
