# ----------------------------------------------------------------------
# small.toml  three rows for the sign-off table readers
# ----------------------------------------------------------------------

include = "tests/cases/signoff/small.limits.toml"

[[spec]]
name   = "drain"
about  = "Storage drain | dark"
figure = "drain.i_stor_ua"
unit   = "uA"
max    = 5
at     = {vdd = 0.95, pd = [0, 1]}
