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

Every figure below is an ngspice simulation, except the logic's rows, which come from Icarus and the stock OpenROAD flow. The buffer and the bias are drawn (`layout/`), and every bench that holds them simulates Magic's capacitance extraction of their layouts, with the buffer's parallel fingers merged into multiplied devices by `kenthal/reduce.py` (an exact merge, which the buffer's benches read to nine digits against the flat extraction). Every other cell is simulated from its schematic with the PDK's junction areas and its cparasitic wire loads. The search runs on the real-number model, whose parameters come from block simulations of the same corner and sample, and the trimmed gain error and offset are confirmed on transistors. The figures come from `signoff run signoff/kenthal.toml` in the CI run of this version (`bash .ci/run` on a clean clone, which ended SIGNOFF OPEN). The Netlist column says what each row's bench simulates. Each cell gives the worst value at that corner, over eight fixed-seed mismatch samples where the row has them, and a row with `at` names the supply or temperature it ran at.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Netlist |
|---|---|---|---|---|---|---|
| channel_typ | ≥ 45 | 56.44 | – | – | dB | extracted buffer and bias |
| channel | ≥ 40 | 56.44 | 41.51 | 60.71 | dB | extracted buffer and bias |
| bias_startup | ≤ 5 | 0 | 0.02702 | 0.0015 | us | extracted buffer and bias |
| sfdr_trimmed | ≥ 50 | 57.86 | 38.35 | 73.17 | dB | extracted buffer and bias |
| sfdr_trimmed_typ | ≥ 58 | 57.86 | – | – | dB | extracted buffer and bias |
| gain_error_trimmed | ≤ 0.1 | 0.03461 (8 samples) | 0.03573 (8 samples) | 0.08747 (8 samples) | % | extracted buffer and bias |
| offset_trimmed | ≤ 0.8 | 0.171 (8 samples) | 0.16 (8 samples) | 0.1165 (8 samples) | mV | extracted buffer and bias |
| power | ≤ 10 | 5.445 | – | – | mW | extracted buffer and bias |
| search_converges | ≤ 48 | 10 (8 samples) | 9 (8 samples) | 10 (8 samples) |  | model of the extracted buffer and bias |
| model_agreement | ≤ 3 | 1.035 | – | – | dB | model and extracted buffer and bias |
| logic_bench | ≤ 0 | 0 | – | – |  | RTL in Icarus |
| logic_reset | ≤ 0 | 0 | – | – |  | RTL in Icarus |
| flow_setup_slack | ≥ 0 | 0.8969 | – | – | ns | RTL through the stock flow |
| flow_hold_slack | ≥ 0 | 0.0525 | – | – | ns | RTL through the stock flow |
| flow_route_violations | ≤ 0 | 0 | – | – |  | RTL through the stock flow |
| buffer_headroom | ≥ 40 | 70.44 | 67.33 | 58.51 | mV | extracted buffer and bias |
| buffer_output_common_mode | ≥ 0.9 | 0.9465 | 0.9323 | 0.9322 | V | extracted buffer and bias |
| buffer_input_capacitance | ≤ 132 | 124.9 | 123.5 | 128 | fF | extracted buffer and bias |
| buffer_time_constant | ≤ 115 | 27.88 | 38.92 | 21.56 | ps | extracted buffer and bias |
| bypass_level | ≤ 30 | 0.03776 | 0.07585 | 3.532 | uV | extracted buffer and bias |
| hold_released_in_bypass | ≤ 1 | 0.0001443 | 3.566e-06 | 0.008853 | mV | schematic |
| dac_settling | ≤ 1000 | 485.9 | 600.4 | 426.4 | ns | schematic |
| switch_on_resistance | ≤ 160 | 67.98 | 93.26 | 57.53 | ohm | schematic |
| switch_stress | ≤ 1.32 | 1.261 | 1.285 | 1.303 | V | schematic |
| switch_edge | ≤ 40 | 27.89 | 32.69 | 26.62 | ps | schematic |
| cal_switch_off_capacitance | ≤ 12.6 | 3.573 | 3.659 | 3.5 | fF | schematic |
| odd_lever_sign | ≥ 1 | -6.256 | -9.79 | 0.9563 | ppm/LSB | extracted buffer and bias |
| even_lever_sign | ≥ 1 | 7.165 | 3.458 | 8.871 | ppm/LSB | extracted buffer and bias |
| odd_lever_reach | ≤ 0.75 | 1.479 (8 samples) | – | – |  | extracted buffer and bias |
| even_lever_reach | ≤ 0.75 | 1.504 (8 samples) | – | – |  | extracted buffer and bias |
| gain_before_trim | ≤ 3 | 3.038 (8 samples) | 4.682 (8 samples) | 1.311 (8 samples) | % | extracted buffer and bias |
| offset_before_trim | ≤ 12.9 | 3.992 (8 samples) | 3.662 (8 samples) | 3.963 (8 samples) | mV | extracted buffer and bias |
| dac_span | ≤ 0.02 | 0.005649 (8 samples) | 0.005818 (8 samples) | 0.01937 (8 samples) | % | extracted buffer and bias |
| logic_differences | ≤ 0 | 0 (8 samples) | 0 (8 samples) | 0 (8 samples) |  | model of the extracted buffer and bias, RTL in Icarus |
| settle_wait | ≤ 1470 | 583.1 | 1216 | 508.6 | ns | extracted buffer and bias |
| model_reads_settled | ≤ 30 | 0.004925 (8 samples) | 5.071 (8 samples) | 0.00186 (8 samples) | uV | model of the extracted buffer and bias |
| array_step_error | ≤ 0.5 | 0.09077 | 0.08571 | 0.1604 | LSB | extracted buffer and bias |
| buffer_headroom_slow_hot | ≥ 40 | – | 42.87 at temp=85 | – | mV | extracted buffer and bias |
| buffer_output_common_mode_fast_low | ≥ 0.9 | – | – | 0.8266 at vdd=1.14 | V | extracted buffer and bias |
| gain_error_trimmed_slow_hot | ≤ 0.1 | – | 0.02159 at temp=85 | – | % | extracted buffer and bias |
| gain_before_trim_slow_hot | ≤ 3 | – | 1.082 at temp=85 | – | % | extracted buffer and bias |
| sfdr_trimmed_slow_hot | ≥ 50 | – | 46.67 at temp=85 | – | dB | extracted buffer and bias |
| bypass_level_fast_low | ≤ 30 | – | – | 4.864 at vdd=1.14 | uV | extracted buffer and bias |
| switch_edge_slow_hot | ≤ 40 | – | 36.79 at temp=85 | – | ps | schematic |
| logic_cells | ≤ 10000 | 9107 | – | – |  | RTL through the stock flow |

With the drawn buffer and bias the channel meets its SFDR row before trim at every corner (56.4, 41.5 and 60.7 dB at tt, ss_cold and ff_hot), draws 5.4 mW at tt, and after trim reaches 57.9 dB at tt and 73.2 dB at ff_hot, 0.14 dB under the 58 dB stretch row at tt (`signoff/pending`). Every sample at every corner trims its gain error under 0.1% (worst 0.087%, ff_hot sample 2) and its offset under 0.8 mV, and every search settles within 10 iterations on the model, where `kenthal_cal` and `kenthal/search.py` reach the same codes at every iteration. Gain error and offset are taken through the calibration path, from the test DAC at the hold nodes to the outputs. The sampling switches' charge injection lies outside that path and the trim does not remove it, so from inp and inn in normal mode the gain is lower and the offset larger, and on one mismatch sample at ff_hot in a run of commit 4c81c98 the offset exceeded 0.8 mV. With slow devices at 85 °C and 1.14 V the gain starts 1.08% from unity and trims to 0.022% (rows `gain_before_trim_slow_hot` and `gain_error_trimmed_slow_hot`). At ss_cold the odd lever works against the search's polarity, so the trim lowers the SFDR there from 41.5 to 38.3 dB, and the buffer's fifth harmonic (−46.5 dBc at reset codes) would keep that corner under 50 dB at any odd code. The trimmed SFDR also falls under 50 dB with typical devices at 0 °C and 1.14 V, for the same cause, and with slow devices at 85 °C and 1.14 V (46.7 dB, row `sfdr_trimmed_slow_hot`), where the headers raise the load most, so unity gain leaves the pair at its lowest current and the third harmonic leads. The model's SFDR lies 1.0 dB under the transistors' at tt. The logic passes its replay bench and reset test and the stock flow (setup slack 0.90 ns at the slow corner, hold slack 0.05 ns at the fast corner, no routing violations), and the planted faults `boot_cap_bottom_plate` (caught by `switch_on_resistance`), `tail_unit_width` (caught by `array_step_error`) and `settle_one_short` (caught by `logic_bench`) were caught in the same run. The rows that are not met stand in `signoff/pending` with their causes, the review's cases with their fixes in `doc/design_review.rst`, and the design failures and the attempts behind each open row in `doc/design_failures.rst`.

## Layout

The buffer with its four tail arrays and the bias are drawn by `layout/buffer.py` and `layout/bias.py` from the PDK's PCells, with straight wires placed by the scripts (`make layout`). The main and cross pairs are common-centroid crosses with dummies, the load, Rs and Rx units are interleaved between the two sides with end dummies, and the p1 and p2 arrays (and p3 and p4) alternate row pair by row pair in common-centroid order, so each bit of both arrays shares one centroid. The two fingers of each tail cell share one drain, and each pair of rows shares one narrow drain track, which keeps the pair's source nodes at 123 to 175 fF of wiring. A first layout that ran a drain track over every row carried 650 to 930 fF there and lost 10 dB of channel SFDR at tt (`doc/design_failures.rst`). `signoff run signoff/buffer.toml` judges both cells with DRC, LVS and capacitance extraction, the headroom and input-capacitance rows on the extracted cells, and the planted layout fault `tests/faults/tail_unit_wrong_gate.patch` (a bit-0 unit drawn twice as wide), which LVS catches. The kit's deck judges LU.b (at most 20 µm from N+Activ outside NWell to a substrate tie) for each active shape as a whole, so `make check` also runs `make latchup` (`kenthal/latchup.py`), which measures every part of every shape; a substrate tie beside the bias's thick-oxide MRB holds its 12.7 µm active within the limit.

| Check or row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| DRC (PDK's KLayout deck), buffer and bias | 0 errors | 0 | – | – | |
| LVS, buffer and bias | match | match | – | – | |
| LU.b, farthest N+Activ from a substrate tie (`make latchup` on the drawn GDS), buffer and bias | ≤ 20 | 14.17 | – | – | µm |
| buffer_headroom | ≥ 40 | 70.44 | 67.33 | 58.51 | mV |
| buffer_input_capacitance | ≤ 132 | 124.9 | 123.5 | 128 | fF |

The buffer measures 237 × 392 µm and the bias 78 × 62 µm. These figures come from `signoff run signoff/buffer.toml` in the same CI run, which ended SIGNOFF PASS, and the LU.b row from `make latchup` in that run (13.48 µm in the buffer, 14.17 µm in the bias).

![Buffer layout](doc/buffer_layout.png)

## Model

`model/kenthal_channel.sv` is a real-number model of the channel in SystemVerilog, run in Icarus, with the bench digitizer and the benches beside it in `model/`. Each trim and sfdr run builds its parameters from block simulations at its own corner and sample (a lever map of 25 buffer sweeps, unit sweeps of the four arrays, a transient of the logic's own sequence on the calibration path, the buffer's output time constant, and in sfdr a transient of the switches), writes them into the run folder and searches on the model. `kenthal_cal` then runs on the same model, and the trim prints how many of its iterations `kenthal/search.py` ends at other codes on the logic's readings (row `logic_differences`). `doc/model.md` describes the equations, the fits and the hook for the calibration logic.

The figures below come from the sfdr runs of the same CI run (nominal devices), with the drawn buffer and bias extracted. The step errors come from the `arrays` bench.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Gain error after trim, transistors (model) | +0.0240 (+0.0213) | −0.0135 (−0.0149) | −0.0452 (−0.0417) | % |
| Offset after trim | −0.0001 | 0.0000 | −0.0007 | mV |
| Search iterations on the model | 10 | 8 | 8 | |
| Rounds on transistors | 1 | 1 | 1 | |
| Model against the buffer at the converged codes | 29.0 | 12.6 | 13.6 | µV |
| Largest step error of an array (row array_step_error) | 0.091 | 0.086 | 0.160 | LSB |
| SFDR after trim, transistors (model) | 57.86 (56.83) | 38.35 (38.77) | 73.17 (66.80) | dB |

At every corner the transistors' estimate signs at the model's converged codes agree with the model's, so one round suffices. At tt the model's SFDR at the trimmed codes is 1.0 dB below the transistors' (row `model_agreement`, at most 3 dB). With the logic's 147-cycle wait the model reads every level within 5.1 µV of its settled value at every corner and sample (row `model_reads_settled`), and with 57 to 59 cycles at tt it read up to 39.6 µV off, so the wait matters in the model.

The planted fault `tests/faults/tail_unit_width.patch` gives bit 0 of every tail array two fingers in the schematic and the layout alike, so LVS passes and the trim absorbs it. The `arrays` bench reads a step error of 1.00 to 1.16 LSB with it, which fails `array_step_error` at every corner.

## Calibration logic

`rtl/kenthal_cal.sv` runs the search in hardware from a 100 MHz clock (`doc/logic.md`). It reads all 64 x with `bypass` high and then all 64 y, and waits `SETTLE_CYCLES` = 147 cycles (1.47 µs) after every change of `dac`, `cal` or `bypass`. The wait comes from the `settle` bench, which runs the logic's own sequence on the real loads: at ss_cold outp − outn takes 1.22 µs to come within 30 µV after `bypass` falls and the hold nodes recharge from vss, against 0.58 µs at tt and 0.51 µs at ff_hot, where a one-code step is the slowest (row `settle_wait`). The bench drops the sampling switches and holds the hold nodes with two ideal 70 Ω switches while `cal` is low, which is listed in `signoff/pending`. `make settle_full` runs all 129 changes of one iteration and found no change slower than the bench's subset at any corner. The flow builds the logic in 9,107 cells.

`make cosim` runs the logic in the transistor channel through one self-measurement at tt: ngspice holds the whole channel with the extracted buffer and bias, and `kenthal_cal` runs in Icarus through d_cosim with a successive-approximation bench digitizer (`tb/kenthal_cosim.sv`). In its run on this version every one of the 128 readings lay within 0.40 µV of the level that a DC sweep of the same channel gives at that code, every code equalled the DC sweep's, and the first update (160, 160, 160, 160 at 215.7 µs) matched `kenthal/search.py` on the same readings. The run took 13.6 CPU-minutes while other runs shared the machine, against 9.3 alone on an earlier version.

## Crossed corners

`make crossed` runs every block bench at four corners that the locked three don't cover: ss at 1.14 V and 85 °C (ss_hot), ff at 1.14 V and 85 °C (ff_hot_low), ss devices with bcs passives at 1.14 V and 0 °C (ss_bcs), and ff devices with wcs passives at 1.26 V and 85 °C (ff_wcs). The table it writes is `doc/crossed_corners.md` (schematics). On the first cut these runs showed a tail margin of −24 mV and an output common mode of 0.745 V at ff_hot_low, 254 µV of bypass level error there, a 43.6 ps switch gate fall at ss_hot and a failed operating point of the boot switch at ss_bcs. The switch and the bypass now meet their rows at every crossed corner. With the rsil and thick-oxide share of the bias resistor the tail margin reads 42.8 mV at ss_hot, and the buffer misses its tail margin only at ss_bcs (30.6 mV), where the low resistors raise the bias current while the slow tails need the most overdrive, and its output common mode at ss_hot, ff_hot_low and ss_bcs (0.898, 0.827 and 0.898 V). Four cases stand as rows at the locked corners with `at` (`buffer_headroom_slow_hot`, `buffer_output_common_mode_fast_low`, `bypass_level_fast_low` and `switch_edge_slow_hot`), and the attempts at them are in `doc/design_failures.rst`.

The trim is judged at ss, 85 °C and 1.14 V by the rows `gain_error_trimmed_slow_hot`, `gain_before_trim_slow_hot` and `sfdr_trimmed_slow_hot`. `make crossed_trim` runs the trim at the twelve crossings of typical, slow and fast devices with 1.14 and 1.26 V and 0 and 85 °C on the extracted buffer and bias at nominal devices. In its run on this version the gain started between 0.10 and 1.87% from unity and trimmed under 0.1% at every crossing, at most 0.095% with fast devices at 85 °C and 1.14 V, in 43 CPU-minutes on 3 cores while other runs shared the machine.

## Run time

The CI run of commit e2bde7c on a clean clone with an empty HOME took 45 minutes on 8 cores and 221 CPU-minutes (`bash .ci/run`), over the 200 CPU-minutes that a 2-core machine allows, against 36 minutes and 168 CPU-minutes on the version before the bias resistor took its rsil and thick-oxide share; the cause of the rise is not yet found, and the row `ci_time` in `signoff/pending` holds it. The costs below are CPU time on one core. The trim's, the thru's in CI and the trim's parts come from the run logs of that CI run, where eight runs shared the machine; the others come from `signoff sim` runs of single benches and make targets on earlier versions.

| Run | CPU | Runs in CI |
|---|---|---|
| `trim`: 3 path sweeps, 26 or 27 buffer sweeps, 4 unit sweeps, 4 sequence transients and the searches in Icarus | 158 to 252 s in CI, 115 to 143 s alone before the bias change | 24, and 4 inside `sfdr` |
| Of which path sweeps, 64 DAC codes through the whole calibration path | 30 to 53 s a trim | |
| Of which buffer sweeps, 64 hold levels | 32 to 54 s a trim | |
| Of which unit sweeps of the four arrays | 12 to 68 s a trim | |
| Of which the sequence transients of the calibration path | 38 to 47 s a trim | |
| `thru` (161 ns, trapezoidal rule, 100 ps step limit) | 4.3 to 6.1 min alone, 6.9 to 7.4 min inside `sfdr` in CI | 3, and 4 inside `sfdr` |
| `sfdr` (trim, switch transient, thru, model's thru) | 8.2 to 9.7 min alone | 4 |
| `settle` (seven pieces of the logic's sequence) | 61 to 83 s | 3 |
| `lever_map` (27 buffer sweeps) | about 1.5 min | 3, and 8 samples at tt |
| `buffer_dc` on the extracted buffer | about 0.8 min | 3 runs of three supplies or temperatures each, and 3 in `signoff/buffer.toml` |
| `logic` (replay bench and reset test in Icarus) | 3.5 to 4.0 min | 1, and 1 for the planted logic fault |
| `flow` (stock OpenROAD flow of `kenthal_cal`) | 14.4 to 17.6 min | 1 |
| `make cosim` (d_cosim run of one self-measurement) | 9.3 min | none |

The thru transient integrates with the trapezoidal rule under a 100 ps step limit, which takes a quarter fewer iterations than gear under 50 ps and meets the 8-minute budget at every corner when it runs alone. ngspice evaluates every device at every Newton iteration, so the idle test DAC still costs about half of a thru run. Before the bias change the trim met the 3-minute budget alone (115 to 143 s). In the CI run of commit e2bde7c the 24 trims of the `trim` bench took 158 to 252 s while eight runs shared the machine, with 1.2 to 2.1 s a buffer sweep against 0.9 s alone before the change. Merging the extracted buffer's 1,900 fingers into 261 multiplied devices cut a `buffer_dc` run from 3.9 to 0.8 CPU-minutes with the same figures. `make` runs its four benches side by side.

`make mismatch` ran the trim over 30 fixed-seed samples at tt on the extracted buffer and bias of this version, each searched on its own model and confirmed on transistors, 29 in one round and 1 in two. Every sample trims its gain error under 0.1% (worst −0.046%, sample 30, sigma 0.024%) and its offset under 0.8 mV (worst +0.182 mV, sample 19, sigma 0.093 mV), and every search settles within 11 iterations. `kenthal_cal` reached the codes of `kenthal/search.py` at every iteration of every sample. Two samples start with a gain error over 3% (worst 3.11%, sample 13), inside the reach of p1 + p2 but over the `gain_before_trim` row. Its 30 trims took 115 CPU-minutes on 4 cores while other runs shared the machine.

## Set-up

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice with its shared library and its Icarus bridge for d_cosim, xschem, Icarus Verilog (`iverilog` and `vvp`), Magic, Netgen, KLayout's Python module, Yosys, OpenROAD with the stock flow under `$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists the cells and runs the main job at typical side by side (trim, the trimmed and untrimmed thru runs, start-up), then prints the results table from the run folders. The rows still pending are printed as missed, and a figure that no run printed fails the job |
| `make check` | Runs the latch-up spacing of the drawn cells (`make latchup`), the tests (`python3 -m pytest -q tests`) and `signoff run` on every configuration in `signoff/` |

`bash .ci/run` installs what it uses and runs `make check`, as CI does, and prints its wall and CPU time. Longer runs are make targets whose results are recorded: `make corners` runs every deck bench at the three corners without mismatch, `make crossed` the block benches at the crossed corners, `make crossed_trim` the trim at the twelve crossings of device corner, supply and temperature on `JOBS` cores, `make mismatch` the trim over 30 fixed-seed samples at tt on `JOBS` cores (default 3) with the spread of the trimmed gain error and offset and its plot, `make settle_full` the whole sequence of one iteration against the settle bench's subset, `make cosim` the logic in the transistor channel through one self-measurement, `make sfdr_frequency SFDR_RUNS=...` the model's SFDR over input frequency from sfdr run folders, `make logic` and `make flow` the logic's two benches outside signoff, and `make record CORNER=ff_hot SAMPLES=0` a search case from transistor sweeps into `build/record`. `make plots RUN=folder` redraws the spectra and search plots and rewrites the datasheet's results table from a `signoff run` folder (it needs matplotlib).

## Repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells and their symbols |
| spice/ | The top level `kenthal_channel` |
| benches/ | ngspice decks of the block and channel benches, `blocks.toml` with the block benches and their rows, `logic.toml` with the logic's benches, its size row and planted fault, `crossed.toml` for the crossed corners, and `record.toml`, `settle_full.toml` and `cosim.toml` for the runs outside CI |
| kenthal/ | Digitizer, estimates, search, trim and SFDR benches, the model's parameters and fits, the logic bench, operating-point and steady-state checks, the latch-up spacing of the drawn cells, spectra and plots |
| model/ | The real-number model of the channel, the bench digitizer, the search bridge and the model's search and thru benches |
| rtl/, tb/ | The calibration logic `kenthal_cal`, its Icarus testbenches and its wrapper for the mixed-signal run |
| flow/ | The logic's configuration of the stock OpenROAD flow and the script that runs it |
| layout/ | KLayout scripts that draw the buffer and the bias from the PDK's PCells, and the configuration that Magic's extraction uses |
| signoff/ | The configuration, the copy of the locked limits and the pending list |
| tests/ | Tests of the measurement and search code, recorded search cases in `cases/` and the planted faults in `faults/` |
| doc/ | Datasheet, the calibration logic's guide, design review, design failures, the crossed-corner table and plots |
