* the surroundings of ensil_amp in the LNA: its coils, the pad's ESD pair and the mixer load, with a probe
* in M1's source. A deck includes the ensil_amp it needs ahead of this file.

vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
xamp VDD 0 GIN SRC DRN OUT ensil_amp
vm1 SRC SRCL 0
xcoils RFIN GIN SRCL 0 VDD DRN ensil_coils

* pad ring
xesdp VDD RFIN 0 diodevdd_2kv
xesdn VDD RFIN 0 diodevss_2kv

* mixer input
cload OUT 0 200f
rload OUT 0 2k
