# ----------------------------------------------------------------------
# small.limits.toml  locked part of the small configuration
# ----------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.95
temp    = 25

[[corner]]
name    = "fast_hot"
process = "ff"
vdd     = 0.95
temp    = 70

[[spec]]
name   = "efficiency"
about  = "Efficiency, full light"
figure = "typ.efficiency_pct"
unit   = "%"
min    = 50
at     = {light = 1.0}

[[spec]]
name    = "model_agreement"
figure  = "model.eff_error_pts"
unit    = "points"
max     = 3
corners = ["tt"]
reason  = "the model is compared at the typical corner"
