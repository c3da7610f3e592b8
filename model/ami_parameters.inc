// =============================================================================
// ami_parameters.inc  AMI parameters of gisdq_rx, declared once
// =============================================================================
//
// Expanded by ami_parameters.h into the library's declarations and printed
// by ami_file.cpp into ibis/gisdq_rx.ami. Values and list entries are
// written as in the .ami file, strings quoted. An integer list or range
// keeps its bounds in the minimum and maximum columns.

//             root       description
GISDQ_AMI_ROOT(gisdq_rx,  "gisdq read receiver: CTLE, quarter-rate track-and-hold with reconnect dip, unrolled one-tap DFE")

//                 name                  type     value    description
GISDQ_AMI_RESERVED(AMI_Version,          String,  "\"7.0\"", "IBIS-AMI version of this model")
GISDQ_AMI_RESERVED(Init_Returns_Impulse, Boolean, "True",  "AMI_Init returns the impulse equalised by the CTLE and the unrolled DFE")
GISDQ_AMI_RESERVED(GetWave_Exists,       Boolean, "True",  "AMI_GetWave runs the CTLE, the T/H with its reconnect dip and the unrolled DFE in time")
GISDQ_AMI_RESERVED(Ignore_Bits,          Integer, "2",     "The output lags the input by one UI and the first decision has no previous bit")

//                  name             usage  type      format  default         minimum  maximum  list                     unit     description
GISDQ_AMI_PARAMETER(corner,          In,    String,   List,   "\"tt\"",       0,       0,       "\"tt\" \"ss\" \"ff\"",  "",      "Corner of the embedded parameter set")
GISDQ_AMI_PARAMETER(vref_code,       In,    Integer,  Range,  "16",           0,       31,      "",                      "code",  "rx_vref code; moves the CTLE output mid-level")
GISDQ_AMI_PARAMETER(h1_source,       In,    String,   List,   "\"impulse\"",  0,       0,       "\"impulse\" \"code\"",  "",      "Where the thresholds come from: half the equalised pulse one UI after the sampling instant, or h1_code")
GISDQ_AMI_PARAMETER(h1_code,         In,    Integer,  Range,  "0",            -128,    127,     "",                      "code",  "Signed H1 register of every slicer when h1_source is code: sp at 128 + h1_code, sn at 128 - h1_code")
GISDQ_AMI_PARAMETER(ctle_setting,    In,    Integer,  List,   "0",            0,       0,       "0",                     "",      "The CTLE has fixed passives, so it has one setting")
GISDQ_AMI_PARAMETER(parameter_file,  In,    String,   Value,  "\"\"",         0,       0,       "",                      "",      "Parameter file of a characterisation run; empty takes the embedded set of the corner")
GISDQ_AMI_PARAMETER(sample_delay_s,  Out,   Float,    Value,  "0",            0,       0,       "",                      "s",     "Sampling instant from the launch of a bit, at the centre of the equalised pulse's eye")
GISDQ_AMI_PARAMETER(h1_mv,           Out,   Float,    Value,  "0",            0,       0,       "",                      "mV",    "Half the difference of the two speculating slicers' thresholds at the CTLE output")
