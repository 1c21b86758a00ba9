* The package that the datasheet states: one bond wire of 1 nH and 0.1 ohm on each of RFIN, VDD and
* VSS, and two in parallel (0.5 nH, 0.05 ohm) on VSSRF. Board-side nodes end in _BOARD, and node 0
* is the board's ground. bond scales every wire's inductance, for the spread of wire lengths.

.subckt ensil_package RFIN_BOARD VDD_BOARD RFIN VDD VSS VSSRF bond=1
lrfin RFIN_BOARD rfin_wire {1n * bond}
rrfin rfin_wire RFIN 0.1
lvdd VDD_BOARD vdd_wire {1n * bond}
rvdd vdd_wire VDD 0.1
lvss 0 vss_wire {1n * bond}
rvss vss_wire VSS 0.1
lvssrf 0 vssrf_wire {0.5n * bond}
rvssrf vssrf_wire VSSRF 0.05
.ends ensil_package
