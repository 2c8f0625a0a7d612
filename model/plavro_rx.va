`include "constants.vams"
`include "disciplines.vams"

module plavro_rx(rf_in, lo_p, lo_n, if_p, if_n, trim0, trim1, trim2, trim3, vdd, vss);
    inout rf_in, lo_p, lo_n, if_p, if_n, trim0, trim1, trim2, trim3, vdd, vss;
    electrical rf_in, lo_p, lo_n, if_p, if_n, trim0, trim1, trim2, trim3, vdd, vss;
    electrical port_mid, port_end, gate, gate2, lna, load_mid;

    // port match, a series resonator at the pin (ohm, Hz, 1)
    parameter real r_in = 50 from (0:inf);
    parameter real f_match = 4e9 from (0:inf);
    parameter real q_match = 1 from (0:inf);

    // input network to the gate of m1 as two band-pass sections in cascade (Hz, 1)
    parameter real f_gate = 3e9 from (0:inf);
    parameter real q_gate = 2 from (0:inf);
    parameter real f_gate2 = 5e9 from (0:inf);
    parameter real q_gate2 = 2 from (0:inf);

    // m1 transconductance at code 15 and its drain current (S, A)
    parameter real gm_lna = 0.05 from (0:inf);
    parameter real i_lna = 7e-3 from (0:inf);

    // fixed slice of the steering cascode, in units of one trim lsb
    parameter real w0 = 30 from (0:inf);

    // shunt-peaked load, rl and ld in series with the lna_out capacitance across them (ohm, H, F)
    parameter real r_load = 20 from (0:inf);
    parameter real l_load = 0.7e-9 from (0:inf);
    parameter real c_load = 0.3e-12 from (0:inf);

    // gilbert rf pair and tail (S, A), quad switching by the lo port voltage (V) and lo pin load (ohm)
    parameter real gm_mix = 8e-3 from (0:inf);
    parameter real i_tail = 1.2e-3 from (0:inf);
    parameter real v_lo_knee = 0.03 from (0:inf);
    parameter real r_lo = 100 from (0:inf);

    // if load of each output, to vdd and to vss (ohm, F)
    parameter real r_if = 500 from (0:inf);
    parameter real c_if = 0.5e-12 from [0:inf);

    // supply current of the whole macro (A)
    parameter real i_supply = 13e-3 from [0:inf);

    // trim pin threshold as a fraction of the supply
    parameter real v_logic = 0.5 from (0:1);

    // each gate section is scaled by a 50 ohm reference, so its node voltage is its input times the band-pass
    localparam real r_ref = 50;

    branch (port_mid, port_end) port_coil;
    branch (gate, vss) gate_coil;
    branch (gate2, vss) gate2_coil;
    branch (load_mid, vdd) load_coil;

    real w_match, w_gate, w_gate2, code, steer, i_m1, switching, i_rf, v_supply;

    analog begin
        w_match = 2 * `M_PI * f_match;
        w_gate = 2 * `M_PI * f_gate;
        w_gate2 = 2 * `M_PI * f_gate2;
        v_supply = V(vdd, vss);

        // trim code and the steering law
        code = (V(trim0, vss) > v_logic * v_supply ? 1 : 0)
             + (V(trim1, vss) > v_logic * v_supply ? 2 : 0)
             + (V(trim2, vss) > v_logic * v_supply ? 4 : 0)
             + (V(trim3, vss) > v_logic * v_supply ? 8 : 0);
        steer = (w0 + code) / (w0 + 15);

        // rf port
        I(rf_in, port_mid) <+ ddt(V(rf_in, port_mid)) / (w_match * q_match * r_in);
        V(port_coil) <+ q_match * r_in / w_match * ddt(I(port_coil));
        I(port_end, vss) <+ V(port_end, vss) / r_in;

        // gate sections, the first driven by the pin voltage
        I(vss, gate) <+ V(rf_in, vss) / r_ref;
        I(gate, vss) <+ V(gate, vss) / r_ref;
        I(gate, vss) <+ q_gate / (w_gate * r_ref) * ddt(V(gate, vss));
        V(gate_coil) <+ r_ref / (w_gate * q_gate) * ddt(I(gate_coil));
        I(vss, gate2) <+ V(gate, vss) / r_ref;
        I(gate2, vss) <+ V(gate2, vss) / r_ref;
        I(gate2, vss) <+ q_gate2 / (w_gate2 * r_ref) * ddt(V(gate2, vss));
        V(gate2_coil) <+ r_ref / (w_gate2 * q_gate2) * ddt(I(gate2_coil));

        // m1, class a, then the steering split to the load
        i_m1 = i_lna * tanh(gm_lna * V(gate2, vss) / i_lna);
        I(lna, vss) <+ steer * i_m1;

        // shunt-peaked load
        I(lna, load_mid) <+ V(lna, load_mid) / r_load;
        V(load_coil) <+ l_load * ddt(I(load_coil));
        I(lna, vdd) <+ c_load * ddt(V(lna, vdd));

        // rf pair into the switching quad
        i_rf = i_tail * tanh(gm_mix * V(lna, vdd) / i_tail);
        switching = tanh(V(lo_p, lo_n) / v_lo_knee);
        I(lo_p, vss) <+ V(lo_p, vss) / r_lo;
        I(lo_n, vss) <+ V(lo_n, vss) / r_lo;

        // if outputs
        I(if_p, vss) <+ 0.5 * (i_tail + switching * i_rf);
        I(if_n, vss) <+ 0.5 * (i_tail - switching * i_rf);
        I(vdd, if_p) <+ V(vdd, if_p) / r_if;
        I(vdd, if_n) <+ V(vdd, if_n) / r_if;
        I(if_p, vss) <+ c_if * ddt(V(if_p, vss));
        I(if_n, vss) <+ c_if * ddt(V(if_n, vss));

        // remaining supply current of the lna, lo buffer and bias
        I(vdd, vss) <+ max(i_supply - i_tail, 0);
    end
endmodule
