# Kenthal

Kenthal is one channel of the track-and-hold front end of a time-interleaved ADC, on IHP SG13G2 at 1.2 V. A bootstrapped NMOS switch samples the 0.6 Vpp differential input onto MIM hold capacitors at 500 MS/s, and an open-loop buffer drives the held level into the next stage's 200 fF sampling capacitors. The buffer is a resistively degenerated NMOS pair with rppd loads, linearised by a small cross-coupled pair, and each of its four tail sources is one fixed device plus eight binary-weighted devices. A 6-bit rppd-string test DAC, a calibration switch and a bypass let the channel measure its own static transfer, and a sign-driven search trims the four tail codes from those measurements.

```
 inp/inn ─► boot_switch ×2 ─► hold ─► buffer + 4 tail arrays ──────────────► outp/outn (200 fF each)
                 ▲           660 fF ▲               ▲ vbm, vbx                  ▲
 clk ─► clock_buffer          cal_switch ◄─ test_dac ┼──────── bypass_mux ──────┘
                                                ▲    │
                                   refp/refn ───┘   bias (constant gm)
 p1..p4, dac, cal, bypass ◄── search (kenthal/search.py) ◄── bench digitizer codes
```

## Results

The figures below are schematic-level ngspice simulations with the PDK's junction areas and cparasitic wire loads, from `signoff run signoff/kenthal.toml` on this version. Each cell gives the worst value at that corner, over eight fixed-seed mismatch samples where the row has them. No block is drawn yet, so no figure comes from an extracted layout, and no model exists yet.

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| channel_typ | ≥ 45 | 62.66 | – | – | dB |
| channel | ≥ 40 | 62.66 | 38.77 | 52.03 | dB |
| bias_startup | ≤ 5 | 0 | 0 | 0 | us |
| sfdr_trimmed | ≥ 50 | 63.09 | 38.62 | 59.59 | dB |
| sfdr_trimmed_typ | ≥ 58 | 63.09 | – | – | dB |
| gain_error_trimmed | ≤ 0.1 | 2.213 (8 samples) | 2.153 (8 samples) | 3.233 (8 samples) | % |
| offset_trimmed | ≤ 0.8 | 4.203 (8 samples) | 5.185 (8 samples) | 7.519 (8 samples) | mV |
| power | ≤ 10 | 4.739 | – | – | mW |
| search_converges | ≤ 48 | 96 (8 samples) | 10 (8 samples) | 11 (8 samples) |  |
| buffer_headroom | ≥ 40 | 61.82 | 63.59 | 37.09 | mV |
| buffer_output_common_mode | ≥ 0.9 | 0.9008 | 0.9101 | 0.8461 | V |
| buffer_input_capacitance | ≤ 132 | 125.2 | 121.6 | 130.1 | fF |
| buffer_time_constant | ≤ 115 | 28.84 | 38.56 | 20.92 | ps |
| bypass_level | ≤ 30 | 13.77 | 0.7317 | 74.34 | uV |
| gain_before_trim | ≤ 3 | 4.999 (8 samples) | 5.157 (8 samples) | 4.521 (8 samples) | % |
| dac_span | ≤ 0.02 | 0.02244 (8 samples) | 0.004595 (8 samples) | 0.1134 (8 samples) | % |
| dac_settling | ≤ 1000 | 561.8 | 668.2 | 451.9 | ns |
| switch_on_resistance | ≤ 160 | 46.82 | 58.81 | 41.8 | ohm |
| switch_stress | ≤ 1.32 | 1.391 | 1.443 | 1.337 | V |
| switch_edge | ≤ 40 | 32.55 | 39.29 | 30.17 | ps |
| cal_switch_off_capacitance | ≤ 12.6 | 3.573 | 3.659 | 3.5 | fF |

At typical the channel does its job. Before trim the thru run reaches 62.7 dB SFDR near Nyquist (HD3 −74.6 dBc), after trim 63.1 dB, and the channel draws 4.74 mW with the DAC off. With nominal devices the search settles within 10 iterations, and the self-measurement at the converged codes gives a gain error of −0.008% and an offset under 1 µV. Six of the eight mismatch samples at tt trim to within 0.044% and 0.092 mV. The other two start with gain errors of −2.8% and +5.0%, beyond the reach of p1 + p2, and their codes pin at a rail. After that run the feedthrough dummies were resized to the sampling switch, and the thru bench alone was run again at the three corners (62.7 dB at tt, 37.0 dB at ss_cold, 52.0 dB at ff_hot). The rows that are not met are listed with their causes in `signoff/pending`, and the design failures met on the way are in `doc/design_failures.rst`.

## Set-up

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice with its shared library, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists the cells and runs the main job at typical: trim, the trimmed thru transient, the untrimmed thru transient and start-up, then prints the results table (about 50 minutes on one core) |
| `make check` | Runs the tests (`python3 -m pytest -q tests`) and `signoff run` on every configuration in `signoff/` |

`bash .ci/run` installs the Python packages and runs `make check`, as CI does. On a clean clone with an empty HOME it took 43 minutes on 8 cores (329 CPU-minutes), over the 30 minutes aimed at. The 24 trim runs (about 5 minutes each) and the six thru transients of the thru and sfdr benches (about 15 minutes each) take nearly all of it, so the per-run budgets of 2 minutes for trim, 4 for thru and 6 for sfdr on one core are missed as well.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells and their symbols |
| spice/ | The top level `kenthal_channel` |
| benches/ | ngspice decks of the block and channel benches |
| kenthal/ | Digitizer, estimates, search, trim and SFDR benches, spectra and plots |
| signoff/ | The configuration, the copy of the locked limits and the pending list |
| tests/ | Tests of the measurement and search code |
| doc/ | Datasheet, design review, design failures and plots |

Longer runs are make targets: `make corners` runs every deck bench at the three corners without mismatch, and `make plots` redraws the datasheet plots from the last `signoff run`.
