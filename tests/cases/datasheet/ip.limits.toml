# Datasheet test: corners and limits
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "band_low"
figure = "vco.f_low_ghz"
max = 3.9
unit = "GHz"
about = "lowest frequency that any band reaches"

[[spec]]
name = "amplitude"
figure = "amplitude.error_pct"
min = -10
max = 10
unit = "%"
samples = 3
corners = ["tt", "ss_hot", "ff_cold"]
reason = "the amplitude must hold at every corner with mismatch"
about = "amplitude after both calibrations against the set value"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 2.1
max = 3.9
unit = "MHz"
about = "open-loop unity-gain frequency"

[[spec]]
name = "random_jitter"
figure = "model.rj_ps"
max = 1.5
unit = "ps rms"
corners = ["tt"]
reason = "random jitter is specified at the typical corner"
about = "integrated from 10 kHz to 40 MHz, an estimate"

[[spec]]
name = "regulator_psrr"
figure = "ldo.psrr_db"
min = 30
unit = "dB"
corners = ["ss_hot"]
reason = "ripple rejection is specified at the slow corner"
about = "supply ripple rejection at 1 MHz"

[[spec]]
name = "phase_noise"
figure = "model.pn_1mhz_dbc"
max = -110
unit = "dBc/Hz"
corners = ["tt"]
reason = "phase noise is specified at the typical corner"
stretch = true
about = "oscillator phase noise at 1 MHz offset, an estimate"
