# A corner without its vddio
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25
res = "typ"
cap = "typ"
