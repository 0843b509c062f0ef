// modulator_model: real-number model of the altcolsd modulator
`timescale 1ns / 1ps
// One CLK cycle of the transistor modulator (spice/modulator.spice), as the model takes it:
//   CLK rise (phi1):  the comparator decides on the held integrator output,
//                     b[n] = (u[n] + r[n] + VCMP > 0), valid 8 ns later;
//                     Cs samples VIN (upper branch) and vref (lower branch)
//   CLK fall (phi2):  the single-input differencer (Fig. 3.3 of the reference thesis) moves
//                     2 Cs (vin - vref(b[n])) - Cs VOS onto the two Ci:
//                     u[n+1] = clip( p * u[n] + (1 - EPS) * g_e * 2 * (vin - VOS/2 + e[n] - vref(b[n])) )
// with
//   u        the differential integrator output OUTP - OUTN (V)
//   vref(b)  VMAX for b = 1, VMIN for b = 0 (the one-bit DAC); the ones density is (vin - VMIN) / (VMAX - VMIN)
//   g        Cs / Ci = 1/4
//   p, g_e   the leak and the gain of an integrator around an OTA of finite gain A (A at the present swing):
//            p = (1 + 1/A) / (1 + (1 + g)/A),  g_e = g / (1 + (1 + g)/A)
//   EPS      the residual of the phi2 step left at the end of phi2 (incomplete settling, settle bench)
//   VOS      the OTA's input offset, V(INP) - V(INN) at a balanced output (OTA DC bench). Each branch's Cs
//            gives its charge to one summing node, at that node's voltage in phi2: the upper's to INN, the
//            lower's to INP, so OUTP - OUTN moves by (Cs/Ci) (V(INN) - V(INP)) = -(Cs/Ci) VOS a cycle against
//            (2 Cs/Ci) vin: VOS enters the input at half weight with its sign turned (the model's
//            document, Equations)
//   e[n]     the input-referred noise of one sample, Gaussian, VN rms (kT/Cs and the OTA's term, noise bench, an
//            estimate from .noise), drawn from a fixed seed
//   r[n]     the supply ripple at the integrator's output: vdda_ripple * PSR, PSR the differential output per
//            volt of VDDA at 10 kHz in the integrator's hold configuration (psrr bench)
//   VCMP     the comparator's offset (cmp bench)
//   clip     the OTA's differential output swing, +/- VCLIP (OTA DC bench)
// rst_int (from col_logic) clears u at CLK fall, as the transistor integrator's reset phase does; PD clears u and b.
module modulator_model #(
    parameter real    G      = 0.25,    // Cs / Ci (20 fF / 80 fF)
    parameter real    A0     = 3000.0,  // OTA DC gain at zero differential output (V/V)
    parameter real    A1     = 2500.0,  // OTA DC gain at the full swing USW (V/V)
    parameter real    USW    = 0.35,    // the full swing where A1 is taken (V, differential)
    parameter real    EPS    = 0.0,     // settling residual of the phi2 step (fraction)
    parameter real    VOS    = 0.0,     // OTA input offset, V(INP) - V(INN) at a balanced output (V)
    parameter real    VN     = 0.0,     // input-referred noise per sample, rms (V)
    parameter real    PSR    = 0.0,     // integrator output per volt of VDDA ripple (V/V)
    parameter real    VCMP   = 0.0,     // comparator offset (V)
    parameter real    VCLIP  = 0.87,    // differential output swing limit (V)
    parameter real    VMAX   = 1.25,    // upper reference (V)
    parameter real    VMIN   = 0.55,    // lower reference (V)
    parameter integer SEED   = 1        // the noise's fixed seed
) (
    input  logic clk,
    input  logic pd,
    input  logic rst_int,
    input  real  vin,           // column voltage at the end of phi1 (V)
    input  real  vdda_ripple,   // VDDA less its DC value (V)
    output logic bit_out        // b[n], valid from CLK rise + 8 ns to the next CLK rise
);
    real    u = 0.0;            // integrator output (V, differential)
    real    a, p, ge, e, du;
    integer seed = SEED;

    // OTA gain at the present swing: A0 at zero, A1 at USW, straight between and beyond
    function automatic real gain_at(input real v);
        real x;
        x = (v < 0.0 ? -v : v) / USW;
        gain_at = A0 + (A1 - A0) * x;
        if (gain_at < 1.0) gain_at = 1.0;
    endfunction

    initial bit_out = 1'b0;

    // phi1: the comparator's decision
    always @(posedge clk or posedge pd)
        if (pd) bit_out <= 1'b0;
        else    bit_out <= #8 (u + vdda_ripple * PSR + VCMP > 0.0);

    // phi2: the differencer's charge onto Ci
    always @(negedge clk or posedge pd)
        if (pd || rst_int) begin
            u = 0.0;
        end else begin
            a  = gain_at(u);
            p  = (1.0 + 1.0 / a) / (1.0 + (1.0 + G) / a);
            ge = G / (1.0 + (1.0 + G) / a);
            e  = VN * $dist_normal(seed, 0, 1000000) / 1.0e6;
            du = (1.0 - EPS) * ge * 2.0 * (vin - 0.5 * VOS + e - (bit_out ? VMAX : VMIN));
            u  = p * u + du;
            if (u >  VCLIP) u =  VCLIP;
            if (u < -VCLIP) u = -VCLIP;
        end
endmodule
