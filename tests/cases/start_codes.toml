# ------------------------------------------------------------------------------
# start_codes.toml  stage runs started at the ends of the code
# ------------------------------------------------------------------------------

# The loop must bring the turn-off current into the band within 16 pulses
# from either end of the code, not only from the reset code.

[[spec]]
name    = "turnoff_from_code0"
figure  = "stage.ioff_ma"
min     = -3
max     = 10
unit    = "mA"
about   = "Turn-off current, pulses 17 to 20, started at code 0"
corners = ["tt"]
reason  = "a convergence case, run at the typical corner"
at      = { vbat = 3.3, iload = 5e-3, start_code = 0 }

[[spec]]
name    = "turnoff_from_code15"
figure  = "stage.ioff_ma"
min     = -3
max     = 10
unit    = "mA"
about   = "Turn-off current, pulses 17 to 20, started at code 15"
corners = ["tt"]
reason  = "a convergence case, run at the typical corner"
at      = { vbat = 3.3, iload = 5e-3, start_code = 15 }

[[spec]]
name    = "code_headroom_from_code0"
figure  = "stage.code_final"
min     = 3
max     = 12
about   = "Offset code after the last pulse, started at code 0"
corners = ["tt"]
reason  = "a convergence case, run at the typical corner"
at      = { vbat = 3.3, iload = 5e-3, start_code = 0 }

[[spec]]
name    = "code_headroom_from_code15"
figure  = "stage.code_final"
min     = 3
max     = 12
about   = "Offset code after the last pulse, started at code 15"
corners = ["tt"]
reason  = "a convergence case, run at the typical corner"
at      = { vbat = 3.3, iload = 5e-3, start_code = 15 }

[[spec]]
name    = "lv_stress_from_code0"
figure  = "stage.vmax_lv_v"
max     = 1.95
unit    = "V"
about   = "Largest voltage across any 1.8 V device, started at code 0"
corners = ["tt"]
reason  = "a convergence case, run at the typical corner"
at      = { vbat = 3.3, iload = 5e-3, start_code = 0 }

[[spec]]
name    = "lv_stress_from_code15"
figure  = "stage.vmax_lv_v"
max     = 1.95
unit    = "V"
about   = "Largest voltage across any 1.8 V device, started at code 15"
corners = ["tt"]
reason  = "a convergence case, run at the typical corner"
at      = { vbat = 3.3, iload = 5e-3, start_code = 15 }
