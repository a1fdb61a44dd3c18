// ----------------------------------------------------------------------------
// fennel_ref.va  Behavioural model of the bandgap reference macro
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module fennel_ref(VDD, VSS, VDDD, VREF, CODE0, CODE1, CODE2, CODE3, CODE4);
    inout VDD, VSS, VDDD, VREF;
    input CODE0, CODE1, CODE2, CODE3, CODE4;
    electrical VDD, VSS, VDDD, VREF, CODE0, CODE1, CODE2, CODE3, CODE4;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    // The defaults are the typical corner as its block runs give it (make
    // model-check CORNER=tt). The model bench sets every one down to g3dd
    // from the block runs at its own corner.

    // reference point of the fits
    parameter real tref    = 25.0;                          // C
    parameter real vddref  = 3.3          from (0:inf);     // V

    // unit npn13G2, VBE(I, T) about i0 and tref
    parameter real vg0     = 1.061243     from (0:inf);     // V
    parameter real vbe0    = 0.6076178    from (0:inf);     // V at i0
    parameter real eta     = 2.297973;
    parameter real nf      = 1.023303     from (0:inf);
    parameter real nft     = 1.669734e-4;                   // 1/K
    parameter real i0      = 1e-7         from (0:inf);     // A

    // leakage of one unit to the substrate
    parameter real isub0   = 6.937391e-16 from [0:inf);     // A at tref
    parameter real esub    = 1.196825     from [0:inf);     // eV

    // npn arrays, in units
    parameter real n1      = 8.001061     from (0:inf);     // Q1
    parameter real n2      = 95.97263     from (0:inf);     // Q2
    parameter real n3      = 8.001061     from (0:inf);     // Q3

    // core resistors at tref (Ohm) and their common TC
    parameter real r1      = 30924.81     from (0:inf);     // VREF to VC
    parameter real r2      = 164931.3     from (0:inf);     // VC to VSS
    parameter real ra      = 41233.08     from (0:inf);     // VC to node A
    parameter real rup     = 309248.8     from (0:inf);     // VC to the segment top
    parameter real rlow    = 185549.0     from (0:inf);     // segment bottom to node B
    parameter real rnl     = 721588.0     from (0:inf);     // Q3 to the segment top
    parameter real rtc1    = 1.646594e-4;                   // 1/K
    parameter real rtc2    = 3.987770e-7;                   // 1/K^2

    // trim segment, and the tap as a fraction of it above its bottom
    parameter real rseg    = 33123.89     from (0:inf);     // Ohm at tref
    parameter real stc1    = 1.318099e-4;                   // 1/K
    parameter real stc2    = 3.869715e-7;                   // 1/K^2
    parameter real tap0    = 0.9999997;                     // code 0
    parameter real tapstep = -0.03225806;                   // per code

    // amplifier input offset, VTAP - VA
    parameter real vos0    = 5.322792e-5;                   // V at tref, vddref
    parameter real vos1    = 3.641139e-7;                   // V/K
    parameter real vos2    = 1.419712e-9;                   // V/K^2
    parameter real vosdd   = 6.417104e-6;                   // V/V

    // Q3's current per volt of VREF, two copies of I_Z = VREF/R_Z
    parameter real g30     = 1.691156e-6  from (0:inf);     // S at tref, vddref
    parameter real g31     = -1.642188e-4;                  // 1/K
    parameter real g32     = -3.631587e-7;                  // 1/K^2
    parameter real g3dd    = 9.159840e-4;                   // 1/V

    // Output resistance into the load, from the loop's crossover of 1.0 to
    // 1.25 MHz at typ (runs/record/loop-typ.txt) into 10.2 pF. The model
    // bench does not identify it.
    parameter real rout    = 14e3         from (0:inf);     // Ohm

    // width of the code decode about VDDD/2
    parameter real vwidth  = 0.02         from (0:inf);     // V

    real kelvin, dt, supply, half, code, tap;
    real rscale, sscale, lower, upper, gain;
    real isub, vos, g3, ia, ib, i3, inl, vbe1, dvbe, vc, vdc;
    integer pass;

    // ------------------------------------------------------------------------
    // VBE of one unit at the current through its junction
    // ------------------------------------------------------------------------
    // The kit's emission coefficient has a TC, and it scales the whole
    // junction voltage, so (1 + nft dT) multiplies every term.
    analog function real vbe;
        input current, kelvin, vg0, vbe0, eta, nf, nft, i0, tref;
        real current, kelvin, vg0, vbe0, eta, nf, nft, i0, tref;
        real ratio, vt;
        begin
            ratio = kelvin/(tref + `P_CELSIUS0);
            vt = `P_K*kelvin/`P_Q;
            vbe = (1 + nft*(kelvin - tref - `P_CELSIUS0))
                * (vg0 - (vg0 - vbe0)*ratio - eta*vt*ln(ratio) + nf*vt*ln(current/i0));
        end
    endfunction

    // logic level of a code pin, smooth about the threshold
    analog function real level;
        input volts, threshold, width;
        real volts, threshold, width;
        begin
            level = 0.5*(1 + tanh(0.5*(volts - threshold)/width));
        end
    endfunction

    analog begin
        kelvin = $temperature;
        dt = kelvin - tref - `P_CELSIUS0;
        supply = V(VDD, VSS);

        // code and tap
        half = 0.5*V(VDDD, VSS);
        code = level(V(CODE0, VSS), half, vwidth)
             + 2*level(V(CODE1, VSS), half, vwidth)
             + 4*level(V(CODE2, VSS), half, vwidth)
             + 8*level(V(CODE3, VSS), half, vwidth)
             + 16*level(V(CODE4, VSS), half, vwidth);
        tap = tap0 + tapstep*code;

        // resistors at temperature, and the tap's gain
        rscale = 1 + rtc1*dt + rtc2*dt*dt;
        sscale = 1 + stc1*dt + stc2*dt*dt;
        lower = rlow*rscale + tap*rseg*sscale;
        upper = (1 - tap)*rseg*sscale;
        gain = (upper + rup*rscale)/lower;

        // leakage, offset and Q3's current
        isub = isub0*exp(esub*`P_Q/`P_K*(1/(tref + `P_CELSIUS0) - 1/kelvin));
        vos = vos0 + vos1*dt + vos2*dt*dt + vosdd*(supply - vddref);
        g3 = g30*(1 + g31*dt + g32*dt*dt + g3dd*(supply - vddref));

        // Core. I_nl and the offset move the current ratio a little, so the
        // loop equations are passed through until they settle; eight passes
        // agree with thirty to 10 nV.
        dvbe = $vt*ln(n2/n1*gain*lower/(ra*rscale));
        ib = dvbe/lower;
        ia = ib*gain*lower/(ra*rscale);
        inl = 0;
        vdc = 1.2;
        for (pass = 0; pass < 8; pass = pass + 1) begin
            i3 = g3*vdc;
            vbe1 = vbe(ia/n1 - isub, kelvin, vg0, vbe0, eta, nf, nft, i0, tref);
            dvbe = vbe1 - vbe(ib/n2 - isub, kelvin, vg0, vbe0, eta, nf, nft, i0, tref);
            ib = (dvbe + vos)/lower;
            inl = (vbe1 + vos + ib*upper
                   - vbe((i3 + inl)/n3 - isub, kelvin, vg0, vbe0, eta, nf, nft, i0, tref))
                / (rnl*rscale);

            // VBE, the PTAT term at the tap's gain, and the R_nl term
            vc = vbe1 + vos + gain*(dvbe + vos) + rup*rscale*inl;
            ia = (vc - vbe1)/(ra*rscale);
            vdc = vc*(1 + r1/r2) + r1*rscale*(ia + ib + inl);
        end

        // output into its load
        I(VREF, VSS) <+ (V(VREF, VSS) - vdc)/rout;
    end
endmodule
