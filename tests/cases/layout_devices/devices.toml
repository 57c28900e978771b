kind = "analog"
kit = "sky130"

[library]
cells = ["ctia_devices"]
schematic = "tests/cases/layout_devices/{cell}.spice"
layout = "build/layout/{cell}.gds"
