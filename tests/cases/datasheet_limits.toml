# ==============================================================================
# datasheet_limits.toml  typed corners and rows for the datasheet tests
# ==============================================================================

kind = "models"
kit  = "asap7"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.700
temp    = 25
params  = { vddq = 0.700, rscale = 1.00, cscale = 1.00, cwire = 0.15e-15, vt_sigma = 0.012 }

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 105
params  = { vddq = 0.665, rscale = 1.15, cscale = 1.10, cwire = 0.15e-15, vt_sigma = 0.012 }

[[corner]]
name    = "ff"
process = "ff"
vdd     = 0.735
temp    = 0
params  = { vddq = 0.735, rscale = 0.85, cscale = 0.90, cwire = 0.15e-15, vt_sigma = 0.012 }

[[spec]]
name   = "read_errors"
figure = "lane.read_errors"
max    = 0
unit   = "bits"
about  = "Read PRBS7 bit errors, trained codes (schematic)"

[[spec]]
name   = "read_bits"
figure = "lane.read_bits"
min    = 127
unit   = "bits"
about  = "Read PRBS7 bits compared (schematic)"

[[spec]]
name   = "residual_offset"
figure = "offset.residual_mv"
max    = 8
unit   = "mV"
about  = "Slicer offset after trim referred to the CTLE output, worst over fixed seeds (schematic)"

[[spec]]
name    = "raw_offset"
figure  = "offset.raw_mv"
stretch = true
unit    = "mV"
about   = "Slicer offset before trim referred to the CTLE output, worst over fixed seeds (schematic)"

[[spec]]
name   = "training_time"
figure = "model.train_word_clocks"
max    = 16384
unit   = "word clocks"
about  = "Offset calibration and h1 training by the logic on the model (model)"

[[spec]]
name    = "margin_1e12"
figure  = "model.margin_1e12_ui"
min     = 0.25
stretch = true
unit    = "UI"
about   = "Horizontal margin at 1e-12, with 0.01 UI rms random jitter and 2 mV rms noise (model estimate)"

[[spec]]
name    = "flow_setup_slack"
figure  = "flow.setup_slack_ps"
min     = 0
unit    = "ps"
about   = "Worst setup slack at the slow and fast corners with a 5% derate (flow)"
corners = ["tt"]
reason  = "the flow times its own slow and fast library corners"
