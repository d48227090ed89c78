# the kit's inverter, for checking the characteriser against the kit's own Liberty

[sg13g2_inv_1]
kind = "static"
inputs = ["A"]
outputs = { Y = "!A" }
