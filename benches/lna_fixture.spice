* the surroundings of ensil_amp in the LNA: the package, its coils, the pad's ESD pair and the mixer
* load, with a probe in M1's source. A deck includes the ensil_amp it needs ahead of this file and
* drives RFIN_BOARD, the board's side of the RFIN wire.
.include package.spice

vdd VDD_BOARD 0 dc {vdd} pwl(0 0 1u {vdd})
xpackage RFIN_BOARD VDD_BOARD RFIN VDD VSS VSSRF ensil_package
xamp VDD VSS VSSRF GIN SRC DRN OUT ensil_amp
vm1 SRC SRCL 0
xcoils RFIN GIN SRCL VSSRF VSS VDD DRN ensil_coils

* pad ring, the diode to ground returning on VSSRF
xesdp VDD RFIN VSS diodevdd_2kv
xesdn VDD RFIN VSSRF diodevss_2kv

* mixer input on the die's ground
cload OUT VSS 200f
rload OUT VSS 2k
