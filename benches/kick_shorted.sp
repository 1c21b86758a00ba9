ENSIL ringing at OUT after a kick into GIN, RFIN shorted to the board's ground
.include ensil_amp_lines.spice
.include lna_fixture.spice

* The short is a resistor because a 0 V source here stops the run on the extracted cells with
* 'timestep too small' at the kick.
rshort RFIN_BOARD 0 1m

.include kick.spice
.end
