* ==============================================================================
* lossless.sp  50 ohm lossless channel constants for the post tests
* ==============================================================================

.subckt channel near far vss
.param r_dc        = 0
.param r_skin      = 0
.param f_skin_low  = 1meg
.param g_diel      = 0
.param f_diel_low  = 100meg
.param f_diel_high = 100g
.param l_line      = 2.5n
.param c_line      = 1p
.param flight      = 100p
T_line   near  vss lossy vss z0=50 td=50p
T_flight lossy vss far   vss z0=50 td={flight}
.ends channel
