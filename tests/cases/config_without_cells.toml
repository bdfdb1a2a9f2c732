# Configuration with no cell list
include = "signoff/primitives.limits.toml"

[library]
layout = "build/mag/{cell}.mag"
