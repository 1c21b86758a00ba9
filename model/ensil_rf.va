`include "disciplines.vams"

module ensil_rf_va(VDD, VSS, IBC, IBO, GIN, SRC, DRN, OUT);
    inout VDD, VSS, IBC, IBO, GIN, SRC, DRN, OUT;
    electrical VDD, VSS, IBC, IBO, GIN, SRC, DRN, OUT;
    electrical vg, flt, mid, g3, ld, damped;

    // operating point
    parameter real id1 = 2.6e-3 from [0:inf);
    parameter real id3 = 1.2e-3 from [0:inf);
    parameter real r_ibc = 1.2e3 from (0:inf);
    parameter real r_ibo = 1.2e4 from (0:inf);

    // port capacitances
    parameter real c_gin = 0 from [0:inf);
    parameter real c_src = 0 from [0:inf);
    parameter real c_out = 0 from [0:inf);

    // input coupling and gate bias feed
    parameter real c_in = 1.2e-12 from (0:inf);
    parameter real r_g = 2.6e4 from (0:inf);
    parameter real c_f = 2.7e-12 from (0:inf);
    parameter real r_f = 8.8e4 from (0:inf);

    // M1 and its cascode
    parameter real gm1 = 45e-3 from (0:inf);
    parameter real gm1_2 = 0;
    parameter real gm1_3 = 0;
    parameter real lim1 = 0.11 from (0:inf);
    parameter real gmb1 = 0 from [0:inf);
    parameter real gds1 = 0 from [0:inf);
    parameter real c_gs = 0.6e-12 from [0:inf);
    parameter real c_gv = 0 from [0:inf);
    parameter real c_gm = 0 from [0:inf);
    parameter real c_gd = 0 from [0:inf);
    parameter real tau_cas = 15e-12 from [0:inf);

    // tank at DRN
    parameter real c_tank = 1.1e-12 from [0:inf);
    parameter real g_tank = 2.5e-3 from [0:inf);

    // output stage
    parameter real c_c = 0.8e-12 from (0:inf);
    parameter real c_g3 = 0 from [0:inf);
    parameter real r_b = 3.6e4 from (0:inf);
    parameter real gm3 = 10e-3 from (0:inf);
    parameter real gm3_2 = 0;
    parameter real gm3_3 = 0;
    parameter real lim3 = 0.23 from (0:inf);
    parameter real c_gd3 = 0 from [0:inf);
    parameter real g_ld = 7.3e-3 from (0:inf);
    parameter real c_ld = 0 from [0:inf);
    parameter real c_o = 1.8e-12 from (0:inf);

    // supply decoupling, plain and through its damping resistance
    parameter real c_dd = 0 from [0:inf);
    parameter real c_dr = 0 from [0:inf);
    parameter real r_dr = 4 from (0:inf);
    parameter real g_dd = 0 from [0:inf);

    real v1, v3, i1, i3;

    // A stage's gate swing v is limited at limit by a curve flat to the 13th order, so that the
    // fitted second- and third-order terms stand below it, and the drain current is then held at
    // or above zero by a smooth ramp whose corner is a fiftieth of the bias.
    analog function real stage;
        input v, id, gm, a2, a3, limit;
        real v, id, gm, a2, a3, limit;
        real swing, current;
        begin
            swing = v / pow(1 + pow(v / limit, 12), 1.0 / 12);
            current = id + gm * swing + a2 * swing * swing + a3 * swing * swing * swing;
            stage = 0.5 * (current + sqrt(current * current + id * id / 2500));
        end
    endfunction

    analog begin
        // mirror inputs, each at its operating-point resistance
        I(IBC, VSS) <+ V(IBC, VSS) / r_ibc;
        I(IBO, VSS) <+ V(IBO, VSS) / r_ibo;

        // port capacitances of the extracted cell
        I(GIN, VSS) <+ c_gin * ddt(V(GIN, VSS));
        I(SRC, VSS) <+ c_src * ddt(V(SRC, VSS));
        I(OUT, VSS) <+ c_out * ddt(V(OUT, VSS));

        // input coupling and gate bias feed
        I(GIN, vg) <+ c_in * ddt(V(GIN, vg));
        I(vg, flt) <+ V(vg, flt) / r_g;
        I(flt, VSS) <+ c_f * ddt(V(flt, VSS)) + V(flt, VSS) / r_f;

        // M1, about its operating point
        v1 = V(vg, SRC);
        i1 = stage(v1, id1, gm1, gm1_2, gm1_3, lim1);
        I(vg, SRC) <+ c_gs * ddt(v1);
        I(vg, VSS) <+ c_gv * ddt(V(vg, VSS));
        I(vg, mid) <+ c_gm * ddt(V(vg, mid));
        I(vg, DRN) <+ c_gd * ddt(V(vg, DRN));
        I(mid, SRC) <+ i1 + gmb1 * V(VSS, SRC) + gds1 * V(mid, SRC);

        // M2 hands M1's current to DRN through the pole of its source node
        I(DRN, mid) <+ id1 - gm1 * V(mid, VSS);
        I(mid, VSS) <+ gm1 * tau_cas * ddt(V(mid, VSS));

        // tank at DRN and its loss
        I(DRN, VDD) <+ c_tank * ddt(V(DRN, VDD)) + g_tank * V(DRN, VDD);

        // coupling capacitor and M3's gate bias
        I(DRN, g3) <+ c_c * ddt(V(DRN, g3));
        I(g3, VSS) <+ c_g3 * ddt(V(g3, VSS)) + V(g3, VSS) / r_b;
        I(g3, ld) <+ c_gd3 * ddt(V(g3, ld));

        // M3 and its load
        v3 = V(g3, VSS);
        i3 = stage(v3, id3, gm3, gm3_2, gm3_3, lim3);
        I(ld, VSS) <+ i3 + c_ld * ddt(V(ld, VSS));
        I(VDD, ld) <+ g_ld * V(VDD, ld);
        I(ld, OUT) <+ c_o * ddt(V(ld, OUT));

        // decoupling
        I(VDD, VSS) <+ c_dd * ddt(V(VDD, VSS)) + g_dd * V(VDD, VSS);
        I(VDD, damped) <+ V(VDD, damped) / r_dr;
        I(damped, VSS) <+ c_dr * ddt(V(damped, VSS));
    end
endmodule
