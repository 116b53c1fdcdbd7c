* ----------------------------------------------------------------------------
* header.spice      Kit-free stand-in of the signoff header
* ----------------------------------------------------------------------------
.option seed=1 gmin=1e-15
.temp 27
.param vdd=1.8
