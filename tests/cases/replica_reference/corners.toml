[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"
