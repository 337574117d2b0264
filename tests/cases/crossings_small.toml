kind = "models"

[[corner]]
name    = "tt"
process = "tt"

[[corner]]
name    = "ss_108_cold_bcs"
process = "ss"

[[corner]]
name    = "ff_cold"
process = "ff"

[[corner]]
name    = "tt_iref_low"
process = "tt"
