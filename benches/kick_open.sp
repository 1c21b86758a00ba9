ENSIL ringing at OUT after a kick into GIN, RFIN open on the board
.include ensil_amp_lines.spice
.include lna_fixture.spice
.include kick.spice
.end
