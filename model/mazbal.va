`include "disciplines.vams"
`include "constants.vams"

module mazbal(tx, ant, rxout, vdet, vdetref);
inout tx, ant, rxout, vdet, vdetref;
electrical tx, ant, rxout, vdet, vdetref;
electrical bal, bank, tx_loss, primary_loss, lna_in, secondary_loss, lna_tank, lna_coil;
electrical gnd;
ground gnd;

// codes
parameter integer n1 = 8 from [0:15];
parameter integer n2 = 8 from [0:15];
parameter real rcode = 128 from [0:255];
parameter real ccode = 64 from [0:127];

// lumped passives at their design values
parameter real l_tx = 1.5e-9 from (0:inf);
parameter real r_tx = 2.31 from [0:inf);
parameter real l_bal = 1.5e-9 from (0:inf);
parameter real r_bal = 2.31 from [0:inf);
parameter real l_balun = 5e-9 from (0:inf);
parameter real r_balun = 6.4 from [0:inf);
parameter real k_balun = 0.9 from (-1:1);

// bridge banks, C = fixed + the steps of the bits set in n, each with its loss as a parallel conductance
parameter real c1_fixed = 1e-12;
parameter real c1_bit0 = 80e-15;
parameter real c1_bit1 = 160e-15;
parameter real c1_bit2 = 320e-15;
parameter real c1_bit3 = 640e-15;
parameter real g1_fixed = 0;
parameter real g1_bit0 = 0;
parameter real g1_bit1 = 0;
parameter real g1_bit2 = 0;
parameter real g1_bit3 = 0;
parameter real c2_fixed = 1e-12;
parameter real c2_bit0 = 80e-15;
parameter real c2_bit1 = 160e-15;
parameter real c2_bit2 = 320e-15;
parameter real c2_bit3 = 640e-15;
parameter real g2_fixed = 0;
parameter real g2_bit0 = 0;
parameter real g2_bit1 = 0;
parameter real g2_bit2 = 0;
parameter real g2_bit3 = 0;

// bridge third order, charge and current cubic in the voltage across each bank
parameter real c1_cubic = 0;
parameter real g1_cubic = 0;
parameter real c2_cubic = 0;
parameter real g2_cubic = 0;

// bridge shunt loads, linear in both codes, and the direct ant to bal coupling
parameter real ctx_fixed = 0;
parameter real ctx_n1 = 0;
parameter real ctx_n2 = 0;
parameter real gtx_fixed = 0;
parameter real gtx_n1 = 0;
parameter real gtx_n2 = 0;
parameter real cant_fixed = 0;
parameter real cant_n1 = 0;
parameter real cant_n2 = 0;
parameter real gant_fixed = 0;
parameter real gant_n1 = 0;
parameter real gant_n2 = 0;
parameter real cbal_fixed = 0;
parameter real cbal_n1 = 0;
parameter real cbal_n2 = 0;
parameter real gbal_fixed = 0;
parameter real gbal_n1 = 0;
parameter real gbal_n2 = 0;
parameter real c_ant_bal = 0;
parameter real g_ant_bal = 0;

// balance network, R bank in parallel with C bank
parameter real gbank_fixed = 5e-3;
parameter real gbank_r = 94e-6;
parameter real gbank_c = 0;
parameter real cbank_fixed = 0.3e-12;
parameter real cbank_r = 0;
parameter real cbank_c = 12.6e-15;
parameter real gbank_cubic = 0;
parameter real cbank_cubic = 0;

// lna input as a series rlc, transfer and output tank with the mixer and detector loads
parameter real lna_r_in = 50 from (0:inf);
parameter real lna_l_in = 5e-9 from (0:inf);
parameter real lna_c_in = 1e-12 from (0:inf);
parameter real lna_gm = 0.1;
parameter real lna_gm_quad = 0;
parameter real lna_g_out = 1e-3;
parameter real lna_c_out = 1e-12 from (0:inf);
parameter real lna_l_out = 4e-9 from (0:inf);
parameter real lna_noise = 0 from [0:inf);

// detector, a logistic through its dc transfer about the bias point, behind the filter
parameter real det_gain = 0.5;
parameter real det_low = 0.5;
parameter real det_high = -1.2;
parameter real det_centre = 0.05;
parameter real det_width = 0.05 from (0:inf);
parameter real det_rest = 1.0;
parameter real det_ref = 1.0;
parameter real det_r = 5e3 from (0:inf);
parameter real det_tau = 5e-9 from (0:inf);

real c1, g1, c2, g2, ctx, gtx, cant, gant, cbal, gbal, cbank, gbank;
real v1, v2, vb, dv, shape, shape_rest, fourkt, m_balun;
integer b10, b11, b12, b13, b20, b21, b22, b23;

// every voltage-contributed branch has a node pair of its own, because OpenVAF drops a voltage
// contribution that shares its nodes with a current contribution
branch (tx, tx_loss) ltx;
branch (bal, bank) lbal;
branch (ant, primary_loss) primary;
branch (lna_in, secondary_loss) secondary;
branch (lna_in, lna_tank) lna_series;
branch (rxout, lna_coil) lna_load;

analog begin
    fourkt = 4 * `P_K * $temperature;

    // bridge
    b10 = n1 % 2;
    b11 = (n1 / 2) % 2;
    b12 = (n1 / 4) % 2;
    b13 = (n1 / 8) % 2;
    b20 = n2 % 2;
    b21 = (n2 / 2) % 2;
    b22 = (n2 / 4) % 2;
    b23 = (n2 / 8) % 2;
    c1 = c1_fixed + c1_bit0 * b10 + c1_bit1 * b11 + c1_bit2 * b12 + c1_bit3 * b13;
    g1 = g1_fixed + g1_bit0 * b10 + g1_bit1 * b11 + g1_bit2 * b12 + g1_bit3 * b13;
    c2 = c2_fixed + c2_bit0 * b20 + c2_bit1 * b21 + c2_bit2 * b22 + c2_bit3 * b23;
    g2 = g2_fixed + g2_bit0 * b20 + g2_bit1 * b21 + g2_bit2 * b22 + g2_bit3 * b23;
    ctx = ctx_fixed + ctx_n1 * n1 + ctx_n2 * n2;
    gtx = gtx_fixed + gtx_n1 * n1 + gtx_n2 * n2;
    cant = cant_fixed + cant_n1 * n1 + cant_n2 * n2;
    gant = gant_fixed + gant_n1 * n1 + gant_n2 * n2;
    cbal = cbal_fixed + cbal_n1 * n1 + cbal_n2 * n2;
    gbal = gbal_fixed + gbal_n1 * n1 + gbal_n2 * n2;

    v1 = V(tx, ant);
    v2 = V(tx, bal);
    I(tx, ant) <+ g1 * v1 + g1_cubic * v1 * v1 * v1 + ddt(c1 * v1 + c1_cubic * v1 * v1 * v1);
    I(tx, bal) <+ g2 * v2 + g2_cubic * v2 * v2 * v2 + ddt(c2 * v2 + c2_cubic * v2 * v2 * v2);
    I(tx, gnd) <+ gtx * V(tx) + ddt(ctx * V(tx));
    I(ant, gnd) <+ gant * V(ant) + ddt(cant * V(ant));
    I(bal, gnd) <+ gbal * V(bal) + ddt(cbal * V(bal));
    I(ant, bal) <+ g_ant_bal * V(ant, bal) + ddt(c_ant_bal * V(ant, bal));

    // fitted conductances are thermal, a negative fit is left silent
    I(tx, ant) <+ white_noise(fourkt * max(g1, 0), "bridge_c1");
    I(tx, bal) <+ white_noise(fourkt * max(g2, 0), "bridge_c2");
    I(tx, gnd) <+ white_noise(fourkt * max(gtx, 0), "bridge_tx");
    I(ant, gnd) <+ white_noise(fourkt * max(gant, 0), "bridge_ant");
    I(bal, gnd) <+ white_noise(fourkt * max(gbal, 0), "bridge_bal");
    I(ant, bal) <+ white_noise(fourkt * max(g_ant_bal, 0), "bridge_ant_bal");

    // tx shunt inductor
    V(ltx) <+ ddt(l_tx * I(ltx));
    V(tx_loss, gnd) <+ r_tx * I(ltx) + white_noise(fourkt * r_tx, "l_tx");

    // balance network
    V(lbal) <+ ddt(l_bal * I(lbal)) + r_bal * I(lbal) + white_noise(fourkt * r_bal, "l_bal");
    gbank = gbank_fixed + gbank_r * rcode + gbank_c * ccode;
    cbank = cbank_fixed + cbank_r * rcode + cbank_c * ccode;
    vb = V(bank);
    I(bank, gnd) <+ gbank * vb + gbank_cubic * vb * vb * vb + ddt(cbank * vb + cbank_cubic * vb * vb * vb);
    I(bank, gnd) <+ white_noise(fourkt * max(gbank, 0), "balance");

    // balun, 1:1
    m_balun = k_balun * l_balun;
    V(primary) <+ ddt(l_balun * I(primary) + m_balun * I(secondary));
    V(secondary) <+ ddt(l_balun * I(secondary) + m_balun * I(primary));
    V(primary_loss, bal) <+ r_balun * I(primary) + white_noise(fourkt * r_balun, "balun_primary");
    V(secondary_loss, gnd) <+ r_balun * I(secondary) + white_noise(fourkt * r_balun, "balun_secondary");

    // lna input
    V(lna_series) <+ lna_r_in * I(lna_series) + ddt(lna_l_in * I(lna_series));
    I(lna_tank, gnd) <+ ddt(lna_c_in * V(lna_tank));

    // lna transfer and output, loads included
    I(rxout, gnd) <+ lna_gm * V(lna_in) + ddt(lna_gm_quad * V(lna_in));
    I(rxout, gnd) <+ lna_g_out * V(rxout) + ddt(lna_c_out * V(rxout));
    V(lna_load) <+ ddt(lna_l_out * I(lna_load));
    V(lna_coil, gnd) <+ 0;
    I(rxout, gnd) <+ white_noise(lna_noise, "lna");

    // detector and its replica
    dv = det_gain * V(rxout);
    shape = det_low + (det_high - det_low) / (1 + exp(-(dv - det_centre) / det_width));
    shape_rest = det_low + (det_high - det_low) / (1 + exp(det_centre / det_width));
    I(vdet, gnd) <+ (V(vdet) - det_rest - shape + shape_rest) / det_r + ddt(det_tau / det_r * V(vdet));
    I(vdetref, gnd) <+ (V(vdetref) - det_ref) / det_r + ddt(det_tau / det_r * V(vdetref));
end
endmodule
