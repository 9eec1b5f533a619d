# Kenthal

Kenthal is one channel of the track-and-hold front end of a time-interleaved ADC, on IHP SG13G2 at 1.2 V. A bootstrapped NMOS switch samples the 0.6 Vpp differential input onto MIM hold capacitors at 500 MS/s, and an open-loop buffer drives the held level into the next stage's 200 fF sampling capacitors. The buffer is a resistively degenerated NMOS pair with rppd loads, linearised by a small cross-coupled pair, and each of its four tail sources is one fixed device plus eight binary-weighted devices. A 6-bit rppd-string test DAC, a calibration switch and a bypass let the channel measure its own static transfer, and a sign-driven search trims the four tail codes from those measurements.

```
 inp/inn ─► boot_switch ×2 ─► hold ─► buffer + 4 tail arrays ──────────────► outp/outn (200 fF each)
                 ▲           660 fF ▲               ▲ vbm, vbx                  ▲
 clk ─► clock_buffer          cal_switch ◄─ test_dac ┼──────── bypass_mux ──────┘
                                                ▲    │
                                   refp/refn ───┘   bias (constant gm)
 p1..p4, dac, cal, bypass ◄── search (kenthal_cal or kenthal/search.py, on the model in trim) ◄── bench digitizer codes
```

## Results

Every figure below is a schematic-level ngspice simulation with the PDK's junction areas and cparasitic wire loads. No block was drawn yet, so no figure in this table comes from an extracted layout or from the model. The figures come from `signoff run signoff/kenthal.toml` in the CI run of this version (`bash .ci/run` on a clean clone, which ended SIGNOFF OPEN). Each cell gives the worst value at that corner, over eight fixed-seed mismatch samples where the row has them, and a row with `at` names the supply or temperature it ran at.

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| channel_typ | ≥ 45 | 57.13 | – | – | dB |
| channel | ≥ 40 | 57.13 | 44.2 | 60.27 | dB |
| bias_startup | ≤ 5 | 0 | 0 | 0 | us |
| sfdr_trimmed | ≥ 50 | 59.61 | 40.83 | 71.66 | dB |
| sfdr_trimmed_typ | ≥ 58 | 59.61 | – | – | dB |
| gain_error_trimmed | ≤ 0.1 | 0.3116 (8 samples) | 8.971 (8 samples) | 0.1041 (8 samples) | % |
| offset_trimmed | ≤ 0.8 | 0.2987 (8 samples) | 3.52 (8 samples) | 0.1567 (8 samples) | mV |
| power | ≤ 10 | 5.297 | – | – | mW |
| search_converges | ≤ 48 | 17 (8 samples) | 10 (8 samples) | 18 (8 samples) |  |
| buffer_headroom | ≥ 40 | 73.2 | 64.23 | 49.08 | mV |
| buffer_output_common_mode | ≥ 0.9 | 0.9443 | 0.9231 | 0.9094 | V |
| buffer_input_capacitance | ≤ 132 | 120.9 | 118.7 | 125.6 | fF |
| buffer_time_constant | ≤ 115 | 30.24 | 44.19 | 21.94 | ps |
| bypass_level | ≤ 30 | 0.06746 | 0.001083 | 3.594 | uV |
| hold_released_in_bypass | ≤ 1 | 0.0001443 | 3.567e-06 | 0.008853 | mV |
| dac_settling | ≤ 1000 | 485.9 | 600.4 | 426.4 | ns |
| switch_on_resistance | ≤ 160 | 67.98 | 93.26 | 57.53 | ohm |
| switch_stress | ≤ 1.32 | 1.261 | 1.285 | 1.303 | V |
| switch_edge | ≤ 40 | 27.89 | 32.69 | 26.62 | ps |
| cal_switch_off_capacitance | ≤ 12.6 | 3.573 | 3.659 | 3.5 | fF |
| odd_lever_sign | ≥ 1 | -3.423 | -4.134 | 1.845 | ppm/LSB |
| even_lever_sign | ≥ 1 | 4.687 | 1.684 | 6.89 | ppm/LSB |
| odd_lever_reach | ≤ 0.75 | 1.795 (8 samples) | – | – |  |
| even_lever_reach | ≤ 0.75 | 3.819 (8 samples) | – | – |  |
| gain_before_trim | ≤ 3 | 3.158 (8 samples) | 10.27 (8 samples) | 4.105 (8 samples) | % |
| dac_span | ≤ 0.02 | 0.005654 (8 samples) | 0.005987 (8 samples) | 0.01973 (8 samples) | % |
| buffer_headroom_slow_hot | ≥ 40 | – | -2.622 at temp=85 | – | mV |
| buffer_output_common_mode_fast_low | ≥ 0.9 | – | – | 0.7864 at vdd=1.14 | V |
| bypass_level_fast_low | ≤ 30 | – | – | 4.92 at vdd=1.14 | uV |
| switch_edge_slow_hot | ≤ 40 | – | 36.79 at temp=85 | – | ps |

The channel meets its main rows at every locked corner before trim (57.1, 44.2 and 60.3 dB at tt, ss_cold and ff_hot), draws 5.3 mW at tt, and after trim reaches 59.6 dB at tt and 71.7 dB at ff_hot. At tt and ff_hot seven of eight mismatch samples trim their gain error under 0.1% and every sample its offset under 0.8 mV, and every search settles within 18 iterations. ss_cold is where the design still falls short. Its nominal untrimmed gain is 1.051, beyond p1 + p2, so every ss_cold sample pins its gain codes, and its untrimmed h3 near −7200 ppm (HD3 −41 dBc) is far beyond the odd lever, so the trimmed SFDR there is 40.8 dB. The odd lever at constant gain also changes sign between the corners. The rows that are not met stand in `signoff/pending` with their causes, the review's cases with their fixes in `doc/design_review.rst`, and the design failures met on the way in `doc/design_failures.rst`. The model, the logic and its flow are not built yet, so their rows are pending too.

The same run planted the fault `tests/faults/boot_cap_bottom_plate.patch` (the boot capacitor's bottom plate on vss), which the `switch_on_resistance` row caught.

## Model

`model/kenthal_channel.sv` is a real-number model of the channel in SystemVerilog, run in Icarus, with the bench digitizer and the benches beside it in `model/`. Each trim and sfdr run builds its parameters from block simulations at its own corner and sample (a lever map of 25 buffer sweeps, unit sweeps of the four arrays, a settling transient of the calibration path, the buffer's turn-on and output time constant, and in sfdr a transient of the switches), writes them into the run folder and searches on the model. `doc/model.md` describes the equations, the fits and the hook for the calibration logic.

The figures below come from `signoff sim signoff/kenthal.toml trim --samples 0` at each corner and `sfdr` at tt, on this version, with the drawn buffer and bias extracted. The step errors come from the `arrays` bench.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Gain error after trim (transistors) | −0.0139 | −0.0259 | −0.0749 | % |
| Gain error at the same codes (model) | −0.0167 | −0.0328 | −0.0750 | % |
| Offset after trim | 0.00006 | 0.00001 | 0.0007 | mV |
| Search iterations on the model | 9 | 5 | 12 | |
| Iterations at which kenthal_cal differs from kenthal/search.py | 0 of 17 | 0 of 13 | 0 of 20 | |
| Rounds on transistors | 1 | 1 | 1 | |
| Model against the buffer at the converged codes | 23.8 | 40.9 | 0 | µV |
| Largest step error of an array (row array_step_error) | 0.091 | 0.088 | 0.166 | LSB |
| SFDR, model and transistors at the trimmed codes | 56.91 and 57.77 | – | – | dB |

At every corner the transistors' estimate signs at the model's converged codes agree with the model's, so one round suffices. At ff_hot the search ends on codes that the lever map tabulates, where the model holds the buffer's sweep exactly. Two mismatch samples at tt trimmed to 0.008% and 0.019% of gain error and 0.002 and 0.15 mV of offset in one round each, and their arrays step by up to 3.6 LSB (the cross units of 0.3 µm), which the search absorbs. At tt the model's SFDR at the trimmed codes is 0.86 dB below the transistors' (row `model_agreement`, at most 3 dB). On the first drawn buffer, before its source-node wiring was cut, the transistors read 50.35 dB against the model's 56.69 dB, because the buffer's output was still settling at the strobe after steps to the ends of the range.

The planted fault `tests/faults/tail_unit_width.patch` gives bit 0 of every tail array two fingers in the schematic and the layout alike, so LVS passes. The trim still reaches 0.032% of gain error at tt, and the `arrays` bench reads a step error of 1.008 LSB, which fails `array_step_error`.

## Crossed corners

`make crossed` runs every block bench at four corners that the locked three don't cover: ss at 1.14 V and 85 °C (ss_hot), ff at 1.14 V and 85 °C (ff_hot_low), ss devices with bcs passives at 1.14 V and 0 °C (ss_bcs), and ff devices with wcs passives at 1.26 V and 85 °C (ff_wcs). The table it writes is `doc/crossed_corners.md`. On the first cut these runs showed a tail margin of −24 mV and an output common mode of 0.745 V at ff_hot_low, 254 µV of bypass level error there, a 43.6 ps switch gate fall at ss_hot and a failed operating point of the boot switch at ss_bcs. The switch now meets its rows at every crossed corner. The buffer still misses its tail margin at ss_hot (−2.6 mV) and its output common mode at ff_hot_low (0.786 V), and both cases stand as rows at the locked corners (`buffer_headroom_slow_hot`, `buffer_output_common_mode_fast_low`), together with `bypass_level_fast_low` and `switch_edge_slow_hot`.

## Run time

The CI run on a clean clone with an empty HOME took 13 minutes on 8 cores and 102 CPU-minutes (`bash .ci/run` on this version), against 43 minutes and 329 CPU-minutes for the first cut. The costs below are CPU time on one core, measured at tt from the run logs of `signoff sim` and `signoff run` on this version while other runs shared the machine.

| Run | CPU | Runs in CI |
|---|---|---|
| Path sweep, 64 DAC codes through the whole calibration path | 15 to 21 s | 3 per trim |
| Buffer sweep, 64 hold levels | about 0.8 s | 1 per search iteration, 8 to 19 a trim |
| `trim` | 0.9 to 1.2 min | 24, and 3 inside `sfdr` |
| `thru` (161 ns, 50 ps step) | 9 to 11 min | 3, and 3 inside `sfdr` |
| `sfdr` (trim and thru) | 10 to 12 min | 3 |
| `lever_map` (27 buffer sweeps) | 1.3 min | 3, and 8 samples at tt |
| Block decks | 2 s to 0.8 min | 6 benches at 3 corners, 4 crossed rows, 3 fault runs |

The trim meets its 2-minute budget. The thru run misses its 8-minute budget and the sfdr run is at its 11-minute budget, because most of a transient's time is the evaluation of the idle DAC and tail-switch devices (393 and about 200 of the channel's 700 MOS devices). `make` runs its four benches side by side and took 9 minutes (18 CPU-minutes) on this version, with the same figures at tt as the CI run.

With the model and the drawn buffer each trim prints its CPU by kind of run. These runs of this version shared the machine with others (seconds on one core):

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| Path sweep | 3 × 8.9 | 3 × 9.8 | 3 × 8.5 |
| Buffer sweep, the lever map and the check at the converged codes | 26 × 0.87 | 26 × 1.11 | 26 × 0.86 |
| Unit sweep of one array | 4 × 1.6 | 4 × 6.2 | 4 × 1.4 |
| Settling transient of the calibration path | 13.0 | 14.2 | 12.5 |
| Buffer turn-on transient | 3.2 | 3.6 | 2.9 |
| Small-signal runs | 1.1 | 2.3 | 1.0 |
| Icarus: search.py on the model, then kenthal_cal | 6.0 | 5.4 | 7.4 |
| `trim` in all | 79 | 108 | 77 |

Each further round adds one buffer sweep, and from the second round two per lever that moved. The `sfdr` bench adds the switches' transient (about 78 s) and the model's thru run in Icarus (about 6 s) to a trim and the transistors' thru run, and took 12 minutes at tt.

`make mismatch` ran the trim over 30 fixed-seed samples at tt on this version (schematic). The trimmed gain error has a mean of −0.13% and a sigma of 0.36%, with six samples over 0.1% (worst −1.86%, sample 27), and the trimmed offset a mean of −0.19 mV and a sigma of 0.77 mV, with two samples over 0.8 mV (worst −3.25 mV, sample 25). Sample 23 does not settle within 48 iterations. In every one of these samples the odd loop holds p3 and p4 at 255, which lowers the gain by about 1.6%, and p1 or p2 pins at 255 to make it up.

## Set-up

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice with its shared library, xschem, Icarus Verilog (`iverilog` and `vvp`) and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists the cells and runs the main job at typical side by side (trim, the trimmed and untrimmed thru runs, start-up), then prints the results table from the run folders. The rows still pending are printed as missed, and a figure that no run printed fails the job |
| `make check` | Runs the tests (`python3 -m pytest -q tests`) and `signoff run` on every configuration in `signoff/` |

`bash .ci/run` installs what it uses and runs `make check`, as CI does, and prints its wall and CPU time. Longer runs are make targets whose results are recorded: `make corners` runs every deck bench at the three corners without mismatch, `make crossed` the block benches at the crossed corners, `make mismatch` the trim over 30 fixed-seed samples at tt with the spread of the trimmed gain error and offset, `make logic` and `make flow` the logic's two benches outside signoff, `make record CORNER=ff_hot SAMPLES=0` a search case from transistor sweeps into `build/record`, and `make plots` redraws the datasheet plots from the last `signoff run` (it needs matplotlib).

## Repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells and their symbols |
| spice/ | The top level `kenthal_channel` |
| benches/ | ngspice decks of the block and channel benches, `blocks.toml` with the block benches and their rows, `logic.toml` with the logic's benches and planted fault, `crossed.toml` for the crossed corners and `record.toml` for recording search cases |
| kenthal/ | Digitizer, estimates, search, trim and SFDR benches, the model's parameters and fits, the logic bench, operating-point and steady-state checks, spectra and plots |
| model/ | The real-number model of the channel, the bench digitizer, the search bridge and the model's search and thru benches |
| rtl/, tb/ | The calibration logic `kenthal_cal` and its Icarus testbenches |
| flow/ | The logic's configuration of the stock OpenROAD flow and the script that runs it |
| layout/ | KLayout scripts that draw the buffer and the bias from the PDK's PCells, and the configuration that Magic's extraction uses |
| signoff/ | The configuration, the copy of the locked limits and the pending list |
| tests/ | Tests of the measurement and search code, recorded search cases in `cases/` and the planted faults in `faults/` |
| doc/ | Datasheet, the calibration logic's guide, design review, design failures, the crossed-corner table and plots |
