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

Every figure below is an ngspice simulation, except the logic's two rows, which come from Icarus. The buffer and the bias are drawn (`layout/`), and every bench that holds them simulates Magic's capacitance extraction of their layouts, with the buffer's parallel fingers merged into multiplied devices by `kenthal/reduce.py` (an exact merge, which the buffer's benches read to nine digits against the flat extraction). Every other cell is simulated from its schematic with the PDK's junction areas and its cparasitic wire loads, and no model exists yet. The figures come from `signoff run signoff/kenthal.toml` in the CI run of this version (`bash .ci/run` on a clean clone, which ended SIGNOFF OPEN). The Netlist column says what each row's bench simulates: the extracted buffer and bias with the other cells from schematics, schematics alone, or the logic's RTL. Each cell gives the worst value at that corner, over eight fixed-seed mismatch samples where the row has them, and a row with `at` names the supply or temperature it ran at.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Netlist |
|---|---|---|---|---|---|---|
| channel_typ | ≥ 45 | 56.31 | – | – | dB | extracted buffer and bias |
| channel | ≥ 40 | 56.31 | 43.8 | 57.48 | dB | extracted buffer and bias |
| bias_startup | ≤ 5 | 0 | 0 | 0 | us | extracted buffer and bias |
| sfdr_trimmed | ≥ 50 | 57.77 | 38.56 | 71.02 | dB | extracted buffer and bias |
| sfdr_trimmed_typ | ≥ 58 | 57.77 | – | – | dB | extracted buffer and bias |
| gain_error_trimmed | ≤ 0.1 | 0.05388 (8 samples) | 0.111 (8 samples) | 0.1045 (8 samples) | % | extracted buffer and bias |
| offset_trimmed | ≤ 0.8 | 0.1548 (8 samples) | 0.3424 (8 samples) | 0.1736 (8 samples) | mV | extracted buffer and bias |
| power | ≤ 10 | 5.391 | – | – | mW | extracted buffer and bias |
| search_converges | ≤ 48 | 28 (8 samples) | 11 (8 samples) | 18 (8 samples) |  | extracted buffer and bias |
| logic_bench | ≤ 0 | 0 | – | – |  | RTL in Icarus |
| logic_reset | ≤ 0 | 0 | – | – |  | RTL in Icarus |
| buffer_headroom | ≥ 40 | 68.11 | 60.33 | 41.95 | mV | extracted buffer and bias |
| buffer_output_common_mode | ≥ 0.9 | 0.9437 | 0.9237 | 0.9062 | V | extracted buffer and bias |
| buffer_input_capacitance | ≤ 132 | 125.1 | 123.9 | 128.7 | fF | extracted buffer and bias |
| buffer_time_constant | ≤ 115 | 27.8 | 38.66 | 20.99 | ps | extracted buffer and bias |
| bypass_level | ≤ 30 | 0.03777 | 0.07584 | 3.532 | uV | extracted buffer and bias |
| hold_released_in_bypass | ≤ 1 | 0.0001443 | 3.566e-06 | 0.008853 | mV | schematic |
| dac_settling | ≤ 1000 | 485.9 | 600.4 | 426.4 | ns | schematic |
| switch_on_resistance | ≤ 160 | 67.98 | 93.26 | 57.53 | ohm | schematic |
| switch_stress | ≤ 1.32 | 1.261 | 1.285 | 1.303 | V | schematic |
| switch_edge | ≤ 40 | 27.89 | 32.69 | 26.62 | ps | schematic |
| cal_switch_off_capacitance | ≤ 12.6 | 3.573 | 3.659 | 3.5 | fF | schematic |
| odd_lever_sign | ≥ 1 | -6.332 | -9.403 | 1.995 | ppm/LSB | extracted buffer and bias |
| even_lever_sign | ≥ 1 | 7.062 | 3.537 | 9.077 | ppm/LSB | extracted buffer and bias |
| odd_lever_reach | ≤ 0.75 | 1.75 (8 samples) | – | – |  | extracted buffer and bias |
| even_lever_reach | ≤ 0.75 | 1.454 (8 samples) | – | – |  | extracted buffer and bias |
| gain_before_trim | ≤ 3 | 3.156 (8 samples) | 6.972 (8 samples) | 3.689 (8 samples) | % | extracted buffer and bias |
| offset_before_trim | ≤ 12.9 | 4.02 (8 samples) | 3.731 (8 samples) | 4.008 (8 samples) | mV | extracted buffer and bias |
| dac_span | ≤ 0.02 | 0.00541 (8 samples) | 0.0056 (8 samples) | 0.01927 (8 samples) | % | extracted buffer and bias |
| buffer_headroom_slow_hot | ≥ 40 | – | -8.512 at temp=85 | – | mV | extracted buffer and bias |
| buffer_output_common_mode_fast_low | ≥ 0.9 | – | – | 0.7832 at vdd=1.14 | V | extracted buffer and bias |
| bypass_level_fast_low | ≤ 30 | – | – | 4.864 at vdd=1.14 | uV | extracted buffer and bias |
| switch_edge_slow_hot | ≤ 40 | – | 36.79 at temp=85 | – | ps | schematic |

With the drawn buffer and bias the channel meets its SFDR row before trim at every corner (56.3, 43.8 and 57.5 dB at tt, ss_cold and ff_hot), draws 5.4 mW at tt, and after trim reaches 57.8 dB at tt and 71.0 dB at ff_hot. Every tt sample trims its gain error under 0.1% and every sample at every corner its offset under 0.8 mV, and every search settles within 28 iterations. Two of 24 trims end just over 0.1% of gain error (0.111% at ss_cold sample 4, where p2 reaches 0, and 0.1045% at ff_hot sample 3). The untrimmed h3 at ss_cold, near −7000 ppm, is still beyond the odd lever, so the trimmed SFDR there is 38.6 dB, and the odd lever at constant gain changes sign between the corners. The calibration logic `kenthal_cal` passes its replay bench and reset test, and the planted faults `boot_cap_bottom_plate` (caught by `switch_on_resistance`) and `settle_one_short` (caught by `logic_bench`) were caught in the same run. The rows that are not met stand in `signoff/pending` with their causes, the review's cases with their fixes in `doc/design_review.rst`, and the design failures and the attempts behind each open row in `doc/design_failures.rst`. The model is not built yet, and the logic's flow met its rows in one `signoff sim` run (setup slack 0.853 ns at the slow corner, hold slack 0.061 ns at the fast corner, no routing violations) but is not yet run in CI.

## Layout

The buffer with its four tail arrays and the bias are drawn by `layout/buffer.py` and `layout/bias.py` from the PDK's PCells, with straight wires placed by the scripts (`make layout`). The main and cross pairs are common-centroid crosses with dummies, the load, Rs and Rx units are interleaved between the two sides with end dummies, and the p1 and p2 arrays (and p3 and p4) alternate row pair by row pair in common-centroid order, so each bit of both arrays shares one centroid. The two fingers of each tail cell share one drain, and each pair of rows shares one narrow drain track, which keeps the pair's source nodes at 123 to 175 fF of wiring. A first layout that ran a drain track over every row carried 650 to 930 fF there and lost 10 dB of channel SFDR at tt (`doc/design_failures.rst`). `signoff run signoff/buffer.toml` judges both cells with DRC, LVS and capacitance extraction, the headroom and input-capacitance rows on the extracted cells, and the planted layout fault `tests/faults/tail_unit_wrong_gate.patch` (a bit-0 unit drawn twice as wide), which LVS catches.

| Check or row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| DRC (PDK's KLayout deck), buffer and bias | 0 errors | 0 | – | – | |
| LVS, buffer and bias | match | match | – | – | |
| buffer_headroom | ≥ 40 | 68.11 | 60.33 | 41.95 | mV |
| buffer_input_capacitance | ≤ 132 | 125.1 | 123.9 | 128.7 | fF |

The buffer measures 237 × 392 µm and the bias 72 × 67 µm. These figures come from `signoff run signoff/buffer.toml` in the same CI run, which ended SIGNOFF PASS.

![Buffer layout](doc/buffer_layout.png)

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

`make crossed` runs every block bench at four corners that the locked three don't cover: ss at 1.14 V and 85 °C (ss_hot), ff at 1.14 V and 85 °C (ff_hot_low), ss devices with bcs passives at 1.14 V and 0 °C (ss_bcs), and ff devices with wcs passives at 1.26 V and 85 °C (ff_wcs). The table it writes is `doc/crossed_corners.md` (schematics). On the first cut these runs showed a tail margin of −24 mV and an output common mode of 0.745 V at ff_hot_low, 254 µV of bypass level error there, a 43.6 ps switch gate fall at ss_hot and a failed operating point of the boot switch at ss_bcs. The switch and the bypass now meet their rows at every crossed corner. The buffer still misses its tail margin at ss_hot and its output common mode at ff_hot_low, because the constant-gm bias raises the tail current by about a quarter when hot. Both cases stand as rows at the locked corners (`buffer_headroom_slow_hot`, `buffer_output_common_mode_fast_low`), together with `bypass_level_fast_low` and `switch_edge_slow_hot`, and the attempts at them are in `doc/design_failures.rst`.

## Run time

The CI run on a clean clone with an empty HOME took 17 minutes on 8 cores and 111 CPU-minutes (`bash .ci/run` on this version), against 43 minutes and 329 CPU-minutes for the first cut. The costs below are CPU time on one core, measured from the run logs of `signoff sim` and `signoff run` on this version while other runs shared the machine, with the drawn buffer and bias.

| Run | CPU | Runs in CI |
|---|---|---|
| Path sweep, 64 DAC codes through the whole calibration path | 11 to 16 s | 3 per trim |
| Buffer sweep, 64 hold levels | about 1.2 s | 1 per search iteration, 8 to 33 a trim |
| `trim` | 1.0 to 2.3 min | 24, and 3 inside `sfdr` |
| `thru` (161 ns, 50 ps step) | 8 to 11 min | 3, and 3 inside `sfdr` |
| `lever_map` (27 buffer sweeps) | about 1.5 min | 3, and 8 samples at tt |
| `buffer_dc` on the extracted buffer | about 0.8 min | 3 runs of three supplies or temperatures each, and 3 in `signoff/buffer.toml` |
| `logic` (replay bench and reset test in Icarus) | 3.4 to 3.9 min | 1, and 1 for the planted logic fault |
| `flow` (stock OpenROAD flow of `kenthal_cal`) | 17.6 min | none yet (`make flow`) |

Merging the extracted buffer's 1,900 fingers into 261 multiplied devices cut a `buffer_dc` run from 3.9 to 0.8 CPU-minutes with the same figures. The trim meets its 2-minute budget at tt and ff_hot and reaches 2.3 minutes at ss_cold on a loaded machine. A thru run takes 8 to 11 CPU-minutes with the drawn buffer on a shared machine, against 5.0 with schematics on a quiet one, so it misses its 8-minute budget. Most of a transient's time is the evaluation of the idle DAC and tail-switch devices. `make` runs its four benches side by side.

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

`make mismatch` ran the trim over 30 fixed-seed samples at tt with the drawn buffer before its source-node wiring was reworked (the trim is a sequence of DC sweeps, on which `signoff/buffer.toml` reads the same figures for both layouts). Every sample trims its gain error under 0.1% (worst −0.049%, sample 26, sigma 0.024%) and its offset under 0.8 mV (worst −0.17 mV, sample 14, sigma 0.071 mV), and every search settles within 34 iterations. Four of the 30 samples start with a gain error over 3% (worst 3.55%, sample 29), inside the reach of p1 + p2 but over the `gain_before_trim` row.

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
