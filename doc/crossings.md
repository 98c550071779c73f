# Primitive benches at the corner crossings

CI judges the primitives at the five locked corners. The crossings between them were run once outside CI: the skewed processes (sf and fs), and the passives and the HBT taken to the opposite extreme from the transistors. study/crossings.toml adds these eight corners to the primitives configuration, and `make crossings` runs every primitive bench with `signoff sim` on the extracted cells.

| Corner | MOS | Resistors, capacitors, HBT | VDD | Temperature |
|---|---|---|---|---|
| sf_hot | sf | typical | 1.08 V | 85 C |
| sf_cold | sf | typical | 1.32 V | -40 C |
| fs_hot | fs | typical | 1.08 V | 85 C |
| fs_cold | fs | typical | 1.32 V | -40 C |
| ss_bcs_hot | ss | bcs | 1.08 V | 85 C |
| ss_bcs_cold | ss | bcs | 1.08 V | -40 C |
| ff_wcs_cold | ff | wcs | 1.32 V | -40 C |
| ff_wcs_hot | ff | wcs | 1.08 V | 85 C |

## Results

The run was `make crossings` at commit 10eb3b6. Every binding row was met at all eight corners, so nothing had to be mended or listed. The table below is signoff's own summary (build/crossings/spec/table.md of that run).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output over input current against the drawn ratio, equal drain voltages, every mirror | at most 1 | 0.048435 | % | ff_wcs_cold | 0.0029031 | 0.048435 | met |
| Gate-source voltage difference at equal drain currents, every common-centroid pair | at most 0.5 | 0.034254 | mV | ff_wcs_hot | 0.011289 | 0.034254 | met |
| VBE difference at equal collector currents, every npn13G2 pair | at most 0.5 | 9.3335e-09 | mV | ff_wcs_hot | 1.1102e-13 | 9.3335e-09 | met |
| Each capacitor group against its unit count times one isolated unit | at most 2 | 1.5491 | % | ss_bcs_cold | 0.58486 | 1.5491 | met |
| Each tap's share of the string voltage against the drawn share | at most 0.5 | 0.0088724 | % | ss_bcs_cold | 7.8653e-05 | 0.0088724 | met |
| Gate to channel capacitance at 1 V of overdrive over that at zero bias, every array | at least 10 | 14.532 |  | ff_wcs_hot | 14.532 | 145.36 | met |
| Gate to well capacitance per gate area, off state at zero gate-source voltage | no limit | 2.4502 | fF/um2 | sf_hot | 2.1754 | 2.4573 | measured (stretch) |

The worst value of each row at each corner, read from build/crossings/spec/values.csv of the same run, shows where each figure moves. For moscap_ratio the worst is the least, and for moscap_gate_well the table gives the greatest.

| Row | sf_hot | sf_cold | fs_hot | fs_cold | ss_bcs_hot | ss_bcs_cold | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|
| mirror_ratio (%) | 0.0332 | 0.0476 | 0.0333 | 0.0482 | 0.0330 | 0.0473 | 0.0484 | 0.0333 |
| pair_offset (mV) | 0.0342 | 0.0336 | 0.0342 | 0.0335 | 0.0341 | 0.0335 | 0.0336 | 0.0343 |
| npn_pair_offset (mV) | 9.3e-09 | 3.0e-11 | 9.3e-09 | 3.0e-11 | 9.2e-09 | 3.7e-11 | 3.8e-11 | 9.3e-09 |
| cmim_value (%) | 1.396 | 1.397 | 1.396 | 1.397 | 1.548 | 1.549 | 1.272 | 1.271 |
| rstring_taps (%) | 0.0079 | 0.0080 | 0.0079 | 0.0080 | 0.0087 | 0.0089 | 0.0073 | 0.0072 |
| moscap_ratio | 14.61 | 14.72 | 14.63 | 14.66 | 14.61 | 14.64 | 14.74 | 14.53 |
| moscap_gate_well (fF/um2) | 2.450 | 2.312 | 2.436 | 2.300 | 2.429 | 2.295 | 2.319 | 2.457 |

The crossings add nothing new to the worst cases. The cap_cmim error follows the MIM corner alone. It is largest with the bcs capacitor (1.55%), where the area term is lowest and the fringe that the extraction adds weighs most, and it equals the locked corners' worst (1.55% at ff_cold, also bcs). The rppd taps follow the resistor corner in the same way. The MOS-capacitor ratio is set by the shortest unit (moscap_array_c, L = 1 um) and sits at 14.5 to 14.7 wherever the transistors are, since the overlap and the oxide move together. The mirrors and pairs are matched devices, so a skew between nmos and pmos leaves them where the locked corners put them.

## Not run

The mismatch benches (mirror_mc, pair_mc) run at tt only, as the specification asks, and were not run at the crossings. The channel's benches, among them the charge bench's 45, 66 and 97 fC points, do not exist yet and will be run at these corners when they do.
