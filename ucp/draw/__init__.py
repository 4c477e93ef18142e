"""Cell drawing: the Magic writer, devices, rings, cell families, LEF and arrays."""
