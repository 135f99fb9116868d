# ---------------------------------------------------------------------------
# sweep.toml   small sweep configuration for the crossings reader tests
# ---------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"
name = "cases-$view"

[vars]
view = "schematic"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 3.0
temp    = 27
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[spec]]
name   = "noise"
figure = "noise.vn_100k_nv"
max    = 10
unit   = "nV/rtHz"
about  = "Noise at 100 kHz"
at     = {temp = [-40, 85]}

[[spec]]
name   = "phase_margin"
figure = "loop.phase_margin_deg"
min    = 55
unit   = "deg"
about  = "Phase margin"
at     = {temp = [-40, 85]}

[[spec]]
name   = "gain"
figure = "closedloop.gain_1k_db"
min    = 19.9
max    = 20.1
unit   = "dB"
about  = "Gain at 1 kHz"
at     = {temp = [-40, 85]}

[[spec]]
name   = "thd"
figure = "thd.thd_dbc"
max    = -60
unit   = "dBc"
about  = "THD"
at     = {temp = [-40, 85]}

[[spec]]
name    = "thd_stretch"
figure  = "thd.thd_dbc"
max     = -70
unit    = "dBc"
about   = "THD, stretch target"
at      = {temp = [-40, 85]}
stretch = true
