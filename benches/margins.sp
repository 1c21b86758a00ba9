ENSIL saturation margins of the bias path

vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
xiref VDD 0 IBC IBO ensil_iref
xrf VDD 0 0 IBC IBO GIN SRC DRN OUT ensil_rf
vm1 SRC SRCL 0
xcoils RFIN GIN SRCL 0 0 VDD DRN ensil_coils
rsource RFIN 0 50
cload OUT 0 200f
rload OUT 0 2k

* Each bias-path device has a probe of its own unit size outside the IP, whose terminals copy the
* device's gate, drain and source voltages, so the probe's vdss is the device's. The devices' own
* parameters cannot be read inside an extracted cell or from a vectored instance.
eg_mr1 g_mr1 0 xrf.vg 0 1
ed_mr1 d_mr1 0 xrf.replica 0 1
es_mr1 s_mr1 0 0 0 1
xp_mr1 d_mr1 g_mr1 s_mr1 0 sg13_lv_nmos w=4u l=0.13u ng=4
eg_mr2 g_mr2 0 ibc 0 1
ed_mr2 d_mr2 0 xrf.stack 0 1
es_mr2 s_mr2 0 xrf.replica 0 1
xp_mr2 d_mr2 g_mr2 s_mr2 0 sg13_lv_nmos w=4u l=0.13u ng=4
eg_m1 g_m1 0 xrf.vg 0 1
ed_m1 d_m1 0 xrf.mid 0 1
es_m1 s_m1 0 src 0 1
xp_m1 d_m1 g_m1 s_m1 0 sg13_lv_nmos w=4u l=0.13u ng=4
eg_m2 g_m2 0 xrf.vc 0 1
ed_m2 d_m2 0 drn 0 1
es_m2 s_m2 0 xrf.mid 0 1
xp_m2 d_m2 g_m2 s_m2 0 sg13_lv_nmos w=4u l=0.13u ng=4
eg_md g_md 0 ibo 0 1
ed_md d_md 0 ibo 0 1
es_md s_md 0 0 0 1
xp_md d_md g_md s_md 0 sg13_lv_nmos w=2u l=0.13u ng=2
* M3's gate sits behind RB, which carries no direct current, so it is at IBO
eg_m3 g_m3 0 ibo 0 1
ed_m3 d_m3 0 xrf.load 0 1
es_m3 s_m3 0 0 0 1
xp_m3 d_m3 g_m3 s_m3 0 sg13_lv_nmos w=4u l=0.13u ng=4
eg_mpc g_mpc 0 xiref.mirror_gate 0 1
ed_mpc d_mpc 0 ibc 0 1
es_mpc s_mpc 0 vdd 0 1
xp_mpc d_mpc g_mpc s_mpc vdd sg13_lv_pmos w=80u l=1u ng=8
eg_mpo g_mpo 0 xiref.mirror_gate 0 1
ed_mpo d_mpo 0 ibo 0 1
es_mpo s_mpo 0 vdd 0 1
xp_mpo d_mpo g_mpo s_mpo vdd sg13_lv_pmos w=80u l=1u ng=8

.control
op
let id_m1_ma = i(vm1) * 1e3
set id_op_ma = $&id_m1_ma

* Vds less vdss of each device, mV
let mr1_margin_mv = (v(d_mr1) - v(s_mr1) - @n.xp_mr1.nsg13_lv_nmos[vdss]) * 1e3
let mr2_margin_mv = (v(d_mr2) - v(s_mr2) - @n.xp_mr2.nsg13_lv_nmos[vdss]) * 1e3
let m1_margin_mv = (v(d_m1) - v(s_m1) - @n.xp_m1.nsg13_lv_nmos[vdss]) * 1e3
let m2_margin_mv = (v(d_m2) - v(s_m2) - @n.xp_m2.nsg13_lv_nmos[vdss]) * 1e3
let md_margin_mv = (v(d_md) - v(s_md) - @n.xp_md.nsg13_lv_nmos[vdss]) * 1e3
let m3_margin_mv = (v(d_m3) - v(s_m3) - @n.xp_m3.nsg13_lv_nmos[vdss]) * 1e3
let mpc_margin_mv = (v(s_mpc) - v(d_mpc) - abs(@n.xp_mpc.nsg13_lv_pmos[vdss])) * 1e3
let mpo_margin_mv = (v(s_mpo) - v(d_mpo) - abs(@n.xp_mpo.nsg13_lv_pmos[vdss])) * 1e3
print mr1_margin_mv mr2_margin_mv m1_margin_mv m2_margin_mv md_margin_mv m3_margin_mv mpc_margin_mv mpo_margin_mv
* indexed, because compose reads a negative value as a subtraction from the one before
let margins = unitvec(8)
let margins[0] = mr1_margin_mv
let margins[1] = mr2_margin_mv
let margins[2] = m1_margin_mv
let margins[3] = m2_margin_mv
let margins[4] = md_margin_mv
let margins[5] = m3_margin_mv
let margins[6] = mpc_margin_mv
let margins[7] = mpo_margin_mv
let margin_min_mv = vecmin(margins)
print margin_min_mv

.endc
.include bias_check.spice
.end
