# The ring cases of tests/cases/sampled.sets, as tests/sampled.test builds them
kind = "analog"
kit = "ihp-sg13g2"
name = "sampled_rings"

[library]
cells = ["nwell_ring_nwell_1", "sub_ring_sub_1", "nwell_ring_nwell_2", "nwell_ring_nwell_3", "sub_ring_sub_2"]
layout = "build/sampled/{cell}.gds"
schematic = "build/sampled/{cell}.spice"
