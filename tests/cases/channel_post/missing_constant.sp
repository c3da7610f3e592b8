* ==============================================================================
* missing_constant.sp  channel constants without the dielectric conductance
* ==============================================================================

.subckt channel near far vss
.param r_dc        = 0.5
.param r_skin      = 19.3
.param f_skin_low  = 1e6
.param f_diel_low  = 1e8
.param f_diel_high = 1e11
.param l_line      = 1.89e-9
.param c_line      = 0.514e-12
.param flight      = 340e-12
T_flight near vss far vss z0=50 td={flight}
.ends channel
