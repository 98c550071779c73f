# The size cases of tests/cases/sampled_on_grid.sets, as tests/sampled.test builds them
kind = "analog"
kit = "ihp-sg13g2"
name = "sampled_devices"

[library]
cells = ["nmos_mirror_nmos_mirror", "pmos_mirror_pmos_mirror", "cc_pair_cc_pair", "moscap_array_moscap_array",
  "rppd_string_rppd_string", "switch_switch"]
layout = "build/sampled/{cell}.gds"
schematic = "build/sampled/{cell}.spice"
