[[corner]]
name = "tt"

[[corner]]
name = "tt"
