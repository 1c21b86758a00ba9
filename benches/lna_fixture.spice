* ENSIL with its coils, the pad's ESD pair and the mixer load, with a probe in M1's source
.include ../spice/ensil_amp.spice

vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
xamp VDD 0 GIN SRC DRN OUT ensil_amp
xlg RFIN GIN 0 coil_lg
vm1 SRC SRCL 0
xls SRCL 0 0 coil_ls
xld VDD DRN 0 coil_ld

* pad ring
xesdp VDD RFIN 0 diodevdd_2kv
xesdn VDD RFIN 0 diodevss_2kv

* mixer input
cload OUT 0 200f
rload OUT 0 2k
