// pa_switch: behavioural model of pa_cascode
`include "disciplines.vams"

module pa_switch(D, G, VG, VSS);
    inout D, G, VG, VSS;
    electrical D, G, VG, VSS;
    electrical mid;

    // M1, from mid to VSS, driven from G (which swings to the driver's supply)
    parameter real beta1 = 0.1 from (0:inf);      // on-conductance per volt of overdrive, S/V
    parameter real vt1 = 0.4;                     // turn-on voltage, V
    parameter real k1sat = 1.0 from (0:inf);      // saturation current k1sat (G - vt1sat)^a1sat, A
    parameter real vt1sat = 0.4;                  // V
    parameter real a1sat = 1.5 from [1:2];
    // M2, from D to mid, held at VG
    parameter real beta2 = 0.1 from (0:inf);      // S/V
    parameter real vt2 = 0.6;                     // V
    parameter real ksat = 0.1 from (0:inf);       // saturation current ksat (VG - vtsat)^asat, A
    parameter real vtsat = 0.6;                   // V
    parameter real asat = 1.5 from [1:2];
    // charge: the drain's own, and what mid takes through M2 with the switch off
    parameter real cd = 0.4e-12 from [0:inf);     // F
    parameter real cm = 2e-12 from [0:inf);       // F
    // gate charge seen by the driver
    parameter real cgate = 1e-12 from [0:inf);    // F
    // width of the smooth turn-on
    parameter real vsoft = 0.05 from (0:inf);     // V

    real vd, vm, vlow, vgs1, vgs2, g1, g2, isat1, isat2;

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
        vd = V(D, VSS);
        vm = V(mid, VSS);
        vgs1 = V(G, VSS);

        // M2's source is the lower of D and mid, so it conducts both ways
        vlow = 0.5 * (vd + vm - sqrt((vd - vm) * (vd - vm) + 1e-4));
        vgs2 = V(VG, VSS) - vlow;

        // M1: on-conductance, limited to its saturation current
        g1 = beta1 * softplus(vgs1 - vt1, vsoft) + 1e-12;
        isat1 = k1sat * pow(softplus(vgs1 - vt1sat, vsoft), a1sat) + 1e-9;
        I(mid, VSS) <+ isat1 * tanh(vm * g1 / isat1);

        // M2: on-conductance, limited to its saturation current
        g2 = beta2 * softplus(vgs2 - vt2, vsoft) + 1e-12;
        isat2 = ksat * pow(softplus(vgs2 - vtsat, vsoft), asat) + 1e-9;
        I(D, mid) <+ isat2 * tanh((vd - vm) * g2 / isat2);

        // charge of the drain, of mid and of the gate
        I(D, VSS) <+ ddt(cd * vd);
        I(mid, VSS) <+ ddt(cm * vm);
        I(G, VSS) <+ ddt(cgate * vgs1);
    end
endmodule
