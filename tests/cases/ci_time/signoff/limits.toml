kind = "models"
kit = "asap7"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"
