ENSIL ringing at OUT after a kick into GIN, RFIN shorted to the board's ground
.include ensil_amp_lines.spice
.include lna_fixture.spice
vshort RFIN_BOARD 0 0
.include kick.spice
.end
