// pa_switch: behavioural model of pa_cascode
`include "disciplines.vams"

module pa_switch(D, G, VG, VSS);
    inout D, G, VG, VSS;
    electrical D, G, VG, VSS;

    // M1, driven from G (which swings to the driver's supply)
    parameter real beta1 = 0.1 from (0:inf);      // on-conductance per volt of overdrive, S/V
    parameter real vt1 = 0.4;                     // turn-on voltage, V
    // M2, held at VG
    parameter real beta2 = 0.1 from (0:inf);      // S/V
    parameter real vt2 = 0.6;                     // V
    // current limit of M1 while its gate swings, k1sat (G - vt1sat)^a1sat
    parameter real k1sat = 1.0 from (0:inf);      // A/V^a1sat
    parameter real vt1sat = 0.4;                  // V
    parameter real a1sat = 1.5 from [1:2];
    // current limit of M2 at low VG, ksat (VG - vtsat)^asat
    parameter real ksat = 0.1 from (0:inf);       // A/V^asat
    parameter real vtsat = 0.6;                   // V
    parameter real asat = 1.5 from [1:2];
    // drain charge with the switch off, mid's share included,
    // cinf v + cj vc tanh(v / vc)
    parameter real cinf = 1e-12 from [0:inf);     // F
    parameter real cj = 1e-12 from [0:inf);       // F
    parameter real vc = 1.0 from (0:inf);         // V
    // gate charge seen by the driver
    parameter real cgate = 1e-12 from [0:inf);    // F
    // width of the smooth turn-on
    parameter real vsoft = 0.05 from (0:inf);     // V

    real vgs1, vgs2, ov1, ov2, ov1sat, ovsat, g1, g2, gon, isat1, isat2, isat, vds, qd;

    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x / width > 40.0)
                softplus = x;
            else
                softplus = width * ln(1.0 + exp(x / width));
        end
    endfunction

    analog begin
        vgs1 = V(G, VSS);
        vgs2 = V(VG, VSS);
        vds = V(D, VSS);

        // overdrive of each device, smooth through its turn-on
        ov1 = softplus(vgs1 - vt1, vsoft);
        ov2 = softplus(vgs2 - vt2, vsoft);
        ov1sat = softplus(vgs1 - vt1sat, vsoft);
        ovsat = softplus(vgs2 - vtsat, vsoft);

        // series on-conductance of the pair
        g1 = beta1 * ov1;
        g2 = beta2 * ov2;
        gon = g1 * g2 / (g1 + g2 + 1e-30) + 1e-12;

        // channel current, limited by the lesser of the two saturation currents
        isat1 = k1sat * pow(ov1sat, a1sat) + 1e-9;
        isat2 = ksat * pow(ovsat, asat) + 1e-9;
        isat = isat1 * isat2 / sqrt(isat1 * isat1 + isat2 * isat2);
        I(D, VSS) <+ isat * tanh(vds * gon / isat);

        // drain charge: mid and the junctions fill below vc, then a fixed part
        qd = cinf * vds + cj * vc * tanh(vds / vc);
        I(D, VSS) <+ ddt(qd);

        // gate charge
        I(G, VSS) <+ ddt(cgate * vgs1);
    end
endmodule
