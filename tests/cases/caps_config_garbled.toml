[[bench]]
name = "dc"
minutes = fifteen
