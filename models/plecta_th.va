// ----------------------------------------------------------------------
// plecta_th.va   behavioural model of the track-and-hold
// ----------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module plecta_th(vinp, vinn, voutp, voutn, clk, vdd, vss);

inout      vinp, vinn, voutp, voutn, clk, vdd, vss;
electrical vinp, vinn, voutp, voutn, clk, vdd, vss;
electrical vsp, vsn, clkd;

// ---------------------------------------------------------------- parameters

// corner 0 is tt, 1 is ss_cold_low, 2 is ff_hot_high
parameter integer corner = 0   from [0:2];
parameter real    vcm    = 0.9;

`include "plecta_th_params.va"

// switch shape, pedestal delay and supply edge width
localparam real goff = 1.0e-15;
localparam real wsw  = 0.02;
localparam real tped = 1.0e-9;
localparam real wped = 0.05;
localparam real wsup = 0.1;

real ron0, ron1, ron2, ron3, ped0, ped1, ped2, chold, cft, qsup, ctot, cown, ccross;
real vth, son, hold, level, level_lo, level_hi;
real xp, xn, ronp, ronn, gp, gn, xsp, xsn, pedp, pedn;

analog begin

    // ------------------------------------------------------------ corner

    if (corner == 1) begin
        ron0  = ron0_c1;   ron1 = ron1_c1;   ron2 = ron2_c1;   ron3 = ron3_c1;
        ped0  = ped0_c1;   ped1 = ped1_c1;   ped2 = ped2_c1;
        chold = chold_c1;  cft  = cft_c1;    qsup = qsup_c1;
    end else if (corner == 2) begin
        ron0  = ron0_c2;   ron1 = ron1_c2;   ron2 = ron2_c2;   ron3 = ron3_c2;
        ped0  = ped0_c2;   ped1 = ped1_c2;   ped2 = ped2_c2;
        chold = chold_c2;  cft  = cft_c2;    qsup = qsup_c2;
    end else begin
        ron0  = ron0_c0;   ron1 = ron1_c0;   ron2 = ron2_c0;   ron3 = ron3_c0;
        ped0  = ped0_c0;   ped1 = ped1_c0;   ped2 = ped2_c0;
        chold = chold_c0;  cft  = cft_c0;    qsup = qsup_c0;
    end
    ctot   = chold + abs(cft);
    cown   = max(cft, 0.0);
    ccross = max(-cft, 0.0);

    // ------------------------------------------------------------ sampling switches

    vth = 0.5*V(vdd, vss);
    son = 1.0/(1.0 + exp((vth - V(clk, vss))/wsw));

    // The fitted cubic can turn down at the ends of the input range, so
    // the on-resistance is held at a tenth of ron0 or more.
    xp   = V(vinp, vss) - vcm;
    xn   = V(vinn, vss) - vcm;
    ronp = max(ron0 + ron1*xp + ron2*xp*xp + ron3*xp*xp*xp, 0.1*ron0);
    ronn = max(ron0 + ron1*xn + ron2*xn*xn + ron3*xn*xn*xn, 0.1*ron0);
    gp   = son/ronp + goff;
    gn   = son/ronn + goff;

    I(vinp, voutp) <+ gp*V(vinp, voutp);
    I(vinn, voutn) <+ gn*V(vinn, voutn);
    I(vinp, voutp) <+ white_noise(4.0*`P_K*$temperature*gp, "thermal");
    I(vinn, voutn) <+ white_noise(4.0*`P_K*$temperature*gn, "thermal");

    // ------------------------------------------------------------ hold and feedthrough

    // cft is negative when the block's coupling from the other side's
    // input outweighs the coupling from its own. It is then drawn from
    // the other input, because a negative capacitance on an input that
    // has no other capacitance makes the transient unstable.
    I(voutp, vss)  <+ ddt(chold*V(voutp, vss));
    I(voutn, vss)  <+ ddt(chold*V(voutn, vss));
    I(vinp, voutp) <+ ddt(cown*V(vinp, voutp));
    I(vinn, voutn) <+ ddt(cown*V(vinn, voutn));
    I(vinn, voutp) <+ ddt(ccross*V(vinn, voutp));
    I(vinp, voutn) <+ ddt(ccross*V(vinp, voutn));

    // ------------------------------------------------------------ sampled input

    // A noiseless replica of each switch charges an internal node. Its
    // current depends on the input but does not flow from it, so the
    // input is not loaded twice.
    I(vsp, vss) <+ gp*V(vsp, vinp) + ddt(ctot*V(vsp, vss));
    I(vsn, vss) <+ gn*V(vsn, vinn) + ddt(ctot*V(vsn, vss));

    // ------------------------------------------------------------ pedestal

    // OpenVAF ignores @(cross), so the edge is not an event. A first-order
    // lag of tped on the clock puts the charge in after the switch has
    // opened and takes it out after the switch has closed again.
    I(clkd, vss) <+ V(clkd, vss) - V(clk, vss) + ddt(tped*V(clkd, vss));
    hold = 1.0/(1.0 + exp((V(clkd, vss) - vth)/wped));

    xsp  = V(vsp, vss) - vcm;
    xsn  = V(vsn, vss) - vcm;
    pedp = ped0 + ped1*xsp + ped2*xsp*xsp;
    pedn = ped0 + ped1*xsn + ped2*xsn*xsn;

    I(vss, voutp) <+ ddt(ctot*pedp*hold);
    I(vss, voutn) <+ ddt(ctot*pedn*hold);

    // ------------------------------------------------------------ supply charge

    // Half of qsup is drawn on each clock edge. The level is scaled to the
    // rail-to-rail clock, so that each edge moves it by exactly one.
    level    = 1.0/(1.0 + exp((vth - V(clk, vss))/wsup));
    level_lo = 1.0/(1.0 + exp(vth/wsup));
    level_hi = 1.0/(1.0 + exp(-vth/wsup));
    I(vdd, vss) <+ 0.5*qsup*abs(ddt((level - level_lo)/(level_hi - level_lo)));

end

endmodule
