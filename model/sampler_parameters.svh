// =============================================================================
// sampler_parameters.svh  parameters of the stage model, one set
// =============================================================================
// The defaults are the tt figures of the model bench (measure/model.py), which
// overrides every parameter with the figures of its own corner and point.
// sampler_half takes the half's set, sampler_stage and thd_tb take it with the
// edges. In order, with the block run that gives each:
//   R1, R2          R1 with the 200 Ohm source, and R2 (passives run)
//   XREF, RON0-5    reset switch against X, MPP with MPC folded in (op-amp run)
//   C1, C2, CC      with their wiring (extracted core, passives run)
//   RES0-5          Vb left by the X-side switches and the input pair's gate
//                   charge, against X2 (op-amp run)
//   ERR0-1          error of X at the sample edge, linear in the input from
//                   mid-rail (op-amp run)
//   ERR2-3, SLOPE1-3, CROSS
//                   its square and cube, the input's slope, its square and
//                   cube, and their product (tracking run)
//   T_OPEN          the Z switch opens, ns after the rising clock edge
//   T_RISE, T_FALL  sample rises and falls, ns after it (op-amp run)

`define SAMPLER_HALF_PARAMETERS \
    parameter real R1     = 20.2318e3, \
    parameter real R2     = 21.1686e3, \
    parameter real XREF   = 1.072140, \
    parameter real RON0   = 7.409404e+03, \
    parameter real RON1   = 4.055462e+04, \
    parameter real RON2   = 4.735743e+05, \
    parameter real RON3   = 7.278585e+06, \
    parameter real RON4   = 1.063091e+08, \
    parameter real RON5   = 8.269524e+08, \
    parameter real C1     = 0.3544e-12, \
    parameter real C2     = 0.6172e-12, \
    parameter real CC     = 2.1110e-12, \
    parameter real RES0   = 1.374740e-02, \
    parameter real RES1   = 1.483360e-01, \
    parameter real RES2   = 5.194183e-02, \
    parameter real RES3   = -1.158058e-02, \
    parameter real RES4   = -4.617878e+00, \
    parameter real RES5   = -6.070446e+01, \
    parameter real ERR0   = -1.130162e-02, \
    parameter real ERR1   = -4.539762e-03, \
    parameter real ERR2   = 3.416521e-02, \
    parameter real ERR3   = -5.996979e-04, \
    parameter real SLOPE1 = -1.819057e+00, \
    parameter real SLOPE2 = 1.407913e+02, \
    parameter real SLOPE3 = 7.632459e+02, \
    parameter real CROSS  = 7.286093e-02

`define SAMPLER_HALF_OVERRIDES \
    .R1(R1), .R2(R2), .XREF(XREF), .RON0(RON0), .RON1(RON1), .RON2(RON2), .RON3(RON3), .RON4(RON4), \
    .RON5(RON5), .C1(C1), .C2(C2), .CC(CC), .RES0(RES0), .RES1(RES1), .RES2(RES2), .RES3(RES3), \
    .RES4(RES4), .RES5(RES5), .ERR0(ERR0), .ERR1(ERR1), .ERR2(ERR2), .ERR3(ERR3), .SLOPE1(SLOPE1), .SLOPE2(SLOPE2), \
    .SLOPE3(SLOPE3), .CROSS(CROSS)

`define SAMPLER_EDGE_PARAMETERS \
    parameter real T_OPEN = 2.066, \
    parameter real T_RISE = 10.454, \
    parameter real T_FALL = 102.557

`define SAMPLER_EDGE_OVERRIDES .T_OPEN(T_OPEN), .T_RISE(T_RISE), .T_FALL(T_FALL)
