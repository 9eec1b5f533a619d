# Blocks at crossed corners

Written by `make crossed` from the schematics (signoff sim benches/crossed.toml, corners ss_hot,ff_hot_low,ss_bcs,ff_wcs).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest Vds - Vdsat of M1, M2 and the tails at the input extremes (DR1) | at least 40 | 30.62 | mV | ss_bcs | 30.62 | 101.42 | missed on the schematic |
| Output common mode at reset codes | at least 0.9 | 0.82656 | V | ff_hot_low | 0.82656 | 0.96846 | missed on the schematic |
| Buffer input capacitance, at most a fifth of the 660 fF hold capacitor (DR2) | at most 132 | 123.17 | fF | ff_hot_low | 113.02 | 123.17 | met on the schematic |
| Output time constant with 200 fF | at most 115 | 36.333 | ps | ss_hot | 21.402 | 36.333 | met on the schematic |
| Differential level at the pins in bypass against the DAC outputs, disabled buffer on the pins (DR3) | at most 30 | 4.9055 | uV | ff_hot_low | 0.076065 | 4.9055 | met on the schematic |
| Hold node level in bypass, pulled to vss so that the disabled pair cannot leak | at most 1 | 0.01034 | mV | ff_hot_low | 3.5655e-06 | 0.01034 | met on the schematic |
| DAC settling to 30 uV after a code step, under the 1 us wait of the logic | at most 1000 | 590.48 | ns | ss_hot | 383.13 | 590.48 | met on the schematic |
| Sampling switch on-resistance over 0.70 to 1.00 V | at most 160 | 105.74 | ohm | ss_bcs | 51.499 | 105.74 | met on the schematic |
| Largest \|Vgs\|, \|Vgd\| or \|Vds\| in boot_switch over the input range and both edges (DR10) | at most 1.32 | 1.3047 | V | ff_wcs | 1.2489 | 1.3047 | met on the schematic |
| Fall time of the switch gate at the sampling edge | at most 40 | 36.79 | ps | ss_hot | 26.87 | 36.79 | met on the schematic |
| Off-state junction capacitance of cal_switch on the hold node, under 2% of the hold capacitor | at most 12.6 | 3.7022 | fF | ss_hot | 3.5005 | 3.7022 | met on the schematic |
