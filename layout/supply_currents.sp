ENSIL supply currents of each device group, from the operating point of the schematic

vdd VDD 0 dc {vdd}

* each cell's supplies and bias lines through their own meters
vdd_iref VDD VDD_IREF 0
vss_iref VSS_IREF 0 0
vdd_rf VDD VDD_RF 0
vss_rf VSS_RF 0 0
vibc IBC IBC_RF 0
vibo IBO IBO_RF 0
xiref VDD_IREF VSS_IREF IBC IBO ensil_iref
xrf VDD_RF VSS_RF 0 IBC_RF IBO_RF GIN SRC DRN OUT ensil_rf
xcoils RFIN GIN SRC 0 0 VDD DRN ensil_coils
rsource RFIN 0 50
cload OUT 0 200f
rload OUT 0 2k

* A vectored unit's own current cannot be read, so a probe of the unit's size copies its gate,
* drain and source voltages, as in the margins bench. Every unit of a group shares its nodes.
eg_mna g_mna 0 xiref.pair_gate 0 1
ed_mna d_mna 0 xiref.narrow_drain 0 1
xp_mna d_mna g_mna 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
eg_mnb g_mnb 0 xiref.pair_gate 0 1
es_mnb s_mnb 0 xiref.wide_source 0 1
xp_mnb g_mnb g_mnb s_mnb 0 sg13_lv_nmos w=4u l=0.13u ng=4
eg_mnr g_mnr 0 xiref.narrow_drain 0 1
ed_mnr d_mnr 0 xiref.mirror_gate 0 1
es_mnr s_mnr 0 xiref.wide_source 0 1
xp_mnr d_mnr g_mnr s_mnr 0 sg13_lv_nmos w=4u l=0.13u ng=4
eg_m3 g_m3 0 xrf.xout.gate 0 1
ed_m3 d_m3 0 xrf.load 0 1
xp_m3 d_m3 g_m3 0 0 sg13_lv_nmos w=4u l=0.13u ng=4
eg_mr1 g_mr1 0 xrf.xbias.gate 0 1
ed_mr1 d_mr1 0 xrf.replica 0 1
xp_mr1 d_mr1 g_mr1 0 0 sg13_lv_nmos w=4u l=0.13u ng=4

* PMOS units, sources on VDD
eg_mp g_mp 0 xiref.mirror_gate 0 1
ed_mpa d_mpa 0 xiref.narrow_drain 0 1
xp_mpa d_mpa g_mp VDD VDD sg13_lv_pmos w=80u l=1u ng=8
ed_mpb d_mpb 0 xiref.pair_gate 0 1
xp_mpb d_mpb g_mp VDD VDD sg13_lv_pmos w=80u l=1u ng=8
ed_mpc d_mpc 0 ibc 0 1
xp_mpc d_mpc g_mp VDD VDD sg13_lv_pmos w=80u l=1u ng=8
xp_mpr g_mp g_mp VDD VDD sg13_lv_pmos w=80u l=1u ng=8
ed_mpo d_mpo 0 ibo 0 1
xp_mpo d_mpo g_mp VDD VDD sg13_lv_pmos w=80u l=1u ng=8

.control
op

let mna = @n.xp_mna.nsg13_lv_nmos[ids]
let mnb = @n.xp_mnb.nsg13_lv_nmos[ids]
let mnr = @n.xp_mnr.nsg13_lv_nmos[ids]
let m3 = @n.xp_m3.nsg13_lv_nmos[ids]
let mr1 = @n.xp_mr1.nsg13_lv_nmos[ids]
let md = @n.xrf.xout.xmd.nsg13_lv_nmos[ids]
let ms = @n.xrf.xbias.xms.nsg13_lv_nmos[ids]
let mpa = abs(@n.xp_mpa.nsg13_lv_pmos[ids])
let mpb = abs(@n.xp_mpb.nsg13_lv_pmos[ids])
let mpc = abs(@n.xp_mpc.nsg13_lv_pmos[ids])
let mpr = abs(@n.xp_mpr.nsg13_lv_pmos[ids])
let mpo = abs(@n.xp_mpo.nsg13_lv_pmos[ids])

* groups, mA
let iref_vss_mna_row0_ma = 8 * mna * 1e3
let iref_vss_mna_row1_ma = 8 * mna * 1e3
let iref_vss_rb_ma = (64 * mnb + 16 * mnr) * 1e3
let rf_vss_output_ma = (10 * m3 + md) * 1e3
let rf_vss_bias_ma = (16 * mr1 + ms) * 1e3
let rf_vdd_rl_ma = i(vdd_rf) * 1e3

* PMOS rows as ensil_iref places them (row 0 at the bottom)
let iref_vdd_row0_ma = (6 * mpa + 2 * mpb + 6 * mpc) * 1e3
let iref_vdd_row1_ma = (7 * mpa + 2 * mpb + 7 * mpc) * 1e3
let iref_vdd_row2_ma = (7 * mpa + 1 * mpb + 6 * mpc + 2 * mpo) * 1e3
let iref_vdd_row3_ma = (6 * mpa + 2 * mpb + 6 * mpc + 2 * mpr) * 1e3
let iref_vdd_row4_ma = (6 * mpa + 1 * mpb + 7 * mpc + 1 * mpo) * 1e3
let iref_vdd_row5_ma = (6 * mpa + 1 * mpb + 7 * mpc) * 1e3
let iref_vdd_row6_ma = (6 * mpa + 2 * mpb + 6 * mpc + 2 * mpr) * 1e3
let iref_vdd_row7_ma = (7 * mpa + 1 * mpb + 6 * mpc + 2 * mpo) * 1e3
let iref_vdd_row8_ma = (7 * mpa + 2 * mpb + 7 * mpc) * 1e3
let iref_vdd_row9_ma = (6 * mpa + 2 * mpb + 6 * mpc) * 1e3

* cell totals, to check the groups against
let iref_vdd_ma = i(vdd_iref) * 1e3
let iref_vss_ma = i(vss_iref) * 1e3
let rf_vss_ma = i(vss_rf) * 1e3
let ibc_ma = i(vibc) * 1e3
let ibo_ma = i(vibo) * 1e3

print iref_vss_mna_row0_ma iref_vss_mna_row1_ma iref_vss_rb_ma rf_vss_output_ma rf_vss_bias_ma rf_vdd_rl_ma
print iref_vdd_row0_ma iref_vdd_row1_ma iref_vdd_row2_ma iref_vdd_row3_ma iref_vdd_row4_ma
print iref_vdd_row5_ma iref_vdd_row6_ma iref_vdd_row7_ma iref_vdd_row8_ma iref_vdd_row9_ma
print iref_vdd_ma iref_vss_ma rf_vss_ma ibc_ma ibo_ma
.endc
.end
