# Kenthal track-and-hold channel

Kenthal samples a 0.6 Vpp differential input at 500 MS/s and holds it for one ADC channel of an interleaved converter on IHP SG13G2. A bootstrapped switch samples the input onto 660 fF hold capacitors, and an open-loop buffer (a degenerated NMOS pair, linearised by a small cross-coupled pair) drives the held level into the next stage's 200 fF sampling capacitors. The channel trims its own static transfer. A 6-bit test DAC drives known levels into the hold nodes, the bench digitizer reads each level once through the bypass (x) and once through the buffer (y), and a sign-driven search moves the four tail codes of the buffer until y matches x. The technique follows *Analog Calibration of an Open-Loop Track-and-Hold Circuit* (Harpe, Zanicopoulos, Hegt and van Roermund), sections II-C and III.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V | Analog and logic supply |
| inp, inn | input | 0.85 V common mode, 0.6 Vpp differential | Signal, driven through 50 Ω each side |
| clk | input | vdd swing, 500 MHz | High is track, the falling edge samples |
| refp, refn | input | 1.00 V and 0.70 V | Test DAC span. The ideal levels are taken at these pins |
| outp, outn | output | about 0.90 V common mode | To the next stage, 200 fF each |
| p1_0 to p4_7 | input | logic | Tail codes, 128 after reset |
| dac_0 to dac_5 | input | logic | Test DAC code |
| cal | input | logic | Main switches off, DAC and calibration switch on |
| bypass | input | logic | Buffer off, outputs carry the DAC level |

p1 and p2 set the tails of the main pair, and p3 and p4 those of the cross pair. Raising p1 + p2 raises the gain, raising p1 − p2 raises the offset of outp − outn, raising p3 + p4 lowers the odd-order residual and raising p4 − p3 lowers the even-order residual.

## Normal operation

In normal mode `cal` and `bypass` are low and the DAC code is parked at 63. The boot switches track the input while `clk` is high and sample on its falling edge, and the buffer drives the held level into the outputs for the rest of the period. You read the output 20 ps before the next track phase.

Note that the DAC code must not rest at 0 in normal mode. The string is unpowered there, so every tap sits at refn, and at code 0 every tree node hangs on a single PMOS with almost no overdrive at the slow, cold corner. At code 63 each node is held by a transmission gate.

## Calibration

For calibration you hold `cal` high, which turns the main switches off and connects the test DAC to the hold nodes. One iteration of the search reads the 64 DAC levels twice:

| Phase | Readings | `cal` | `bypass` | `dac` |
|---|---|---|---|---|
| x | 64 | 1 | 1 | 0 to 63 |
| y | 64 | 1 | 0 | 0 to 63 |
| Estimates and update | none | 1 | 0 | 63 |

In bypass the calibration switch opens and pulls both hold nodes to vss, so the disabled input pair cannot leak between the outputs while x is read, and the hold nodes recharge from vss once an iteration, at code 0 of the y phase. A least-squares line through (x_i, y_i) gives the gain and offset estimates, and the residual gives the odd and even estimates of Harpe's equations (4) to (7). Each estimate moves its lever by a step that starts at 32 LSB and halves at each sign change down to 1 LSB, and an estimate inside its dead zone holds its codes. After 96 iterations you return `cal` and `bypass` low and keep the codes. The codes hold the gain error row only at the temperature and supply at which the calibration ran, because the buffer's gain moves with both. Run the calibration again whenever either changes.

Every reading must wait 1.47 µs after a change of the DAC code, `cal` or `bypass`. The slowest change is the fall of `bypass` at ss_cold, after which the hold nodes recharge from vss through the DAC tree and outp − outn takes 1.22 µs to come within 30 µV (0.58 µs at tt and 0.37 µs at ff_hot, `settle` bench, row `settle_wait`). A one-code step takes up to 0.71 µs. The timing of a calibration with `kenthal_cal` at 100 MHz is:

| Step | Time |
|---|---|
| Wait before each reading | 1.47 µs (147 cycles) |
| One iteration (128 readings, the estimates and the update) | about 198 µs (19,770 cycles) |
| Iterations until every code stays within 1 LSB of its final value, nominal devices | 10 at tt, 8 at ss_cold, 8 at ff_hot |
| Whole search (96 iterations) | 19.0 ms |

The codes therefore settle within about 2.0 ms, and the rest of the search holds them. The iteration counts come from the sfdr runs in the results below. Note that `done` stayed low at the end of every search of `signoff run` on this version, because p3 or p4 ends at a rail (0 or 255) while the odd or even estimate still asks for more, so you should run the 96 iterations rather than stop at `done`.

## Calibration logic

The synthesisable logic `kenthal_cal` (`rtl/kenthal_cal.sv`) runs this sequence from one 100 MHz clock with the bench digitizer's codes, and its codes follow `kenthal/search.py` exactly. `doc/logic.md` gives its interface, its integer estimates, its engine and its bench in full. Its ports are:

| Port | Direction | Width | Function |
|---|---|---|---|
| clk, rst_n | input | 1 each | 100 MHz clock, and reset (active low, asynchronous, released synchronously) |
| sample_code, sample_valid | input | 14, 1 | Digitizer code (two's complement) and its valid flag |
| sample_request | output | 1 | A reading is taken on the edge that sees it with `sample_valid` |
| p1, p2, p3, p4 | output | 8 each | Tail codes, to the channel's p pins |
| dac, cal, bypass | output | 6, 1, 1 | To the channel's pins of the same names |
| done | output | 1 | Every step at 1 LSB or idle, and no code moved by more than 1 LSB over the last four iterations |
| updated | output | 1 | One-cycle pulse when the codes take the result of an iteration |
| freeze | input | 1 | Hold the present codes with `cal` and `bypass` low |
| override, tester_p1 to tester_p4 | input | 1, 8 each | Load the tester's codes with `cal` and `bypass` low |

The logic has no register interface. Its outputs are registers with these reset values, and its parameters are fixed when it is built:

| Register or parameter | Reset or default | Meaning |
|---|---|---|
| p1 to p4 | 128 | Tail codes |
| dac | 63 | Parked code in normal mode |
| cal, bypass, done, updated | 0 | Normal mode, search not settled |
| Steps of the four levers | 32 | Halve at each sign change of their estimate, down to 1 |
| SETTLE_CYCLES | 147 | Cycles from a change of `dac`, `cal` or `bypass` to the first reading, set by the `settle` bench |
| GAIN_POLARITY to EVEN_POLARITY | 1, 1, −1, −1 | Lever polarities of `kenthal/levers.py` |
| GAIN_ZONE to EVEN_ZONE (numerator and denominator) | 3/10000, 3/1, 1/503316480000, 1/122880000 | Dead zones of the four estimates |

In a mixed-signal run (`make cosim`, ngspice with `kenthal_cal` in Icarus through d_cosim, at tt) the logic drove the whole transistor channel through one self-measurement with its own 147-cycle waits and a successive-approximation bench digitizer. Every one of its 128 readings lay within 0.40 µV of the level that a DC sweep of the same channel gives at that code, every code equalled the DC sweep's, and its first update (160, 160, 160 and 160 at 215.7 µs) matched `kenthal/search.py` on the same readings. Its run on this version took 13.6 CPU-minutes while other runs shared the machine.

`freeze` and `override` abort the iteration in progress, and `freeze` wins when both are asserted. Both pass through two-stage synchronisers, and you must hold the tester's codes steady while `override` is asserted.

## Blocks

| Block | Contents |
|---|---|
| clock_buffer | NAND of clk and not cal, then skewed inverter chains to trk and trkb. At the sampling edge trk falls before trkb rises, and at the start of track trkb falls before trk rises |
| boot_switch | 26 µm switch with a 0.73 pF boot capacitor, discharged through a 96 µm cascode in an isolated p-well (body on its source) over a 40 µm device, so that no device sees more than 1.32 V. A small keeper from vdd to the capacitor's top plate gives it a DC level in track |
| hold capacitors | cap_cmim 21 × 21 µm on each side, five times the buffer input, with crossed dummy switches for feedthrough |
| cal_switch | Transmission gate from each DAC output to its hold node, on while cal is high and bypass low, and a pull-down on each hold node in bypass |
| buffer | Degenerated pair 67/0.13 µm with Rs, loads, Rs and Rx built from one rppd unit (4 × 1.75 µm), thick-oxide PMOS headers, cross pair 19/0.26 µm degenerated by its own Rx, four tail arrays (main units 2 × 2 µm over 940 µm fixed, cross units 0.3 × 2 µm over 210 µm fixed). Both tails of each pair share one switched bias node. In bypass the headers open and four PMOS devices lift the pair's sources to vdd, so the pins see only nanoamps |
| tail_array | One fixed device and eight binary-weighted devices, one instance per bit. The fixed gate sits on the shared tail bias, and each bit's gate is switched between the bias and vss |
| bias | Beta multiplier on a resistor of 7 of the buffer's rppd units, six rsil segments and a thick-oxide NMOS held on from vdd, so that the current falls when hot and at the slow corner and the low supply, where the load headers raise the gain; with start-up, and diodes of the tails' length for vbm and vbx. A replica of M1 holds the main diode's drain at the pair's source voltage |
| test_dac | 63 rppd segments of 9.3 kΩ between refp and refn, a PMOS enable at refp and two 6-level trees of `dac_switch` cells (p takes tap i, n takes tap 63 − i). Each cell passes one side through a transmission gate and the other through a PMOS, and every tree takes its bits from the pins |
| bypass_mux | PMOS with an NMOS in parallel from each DAC output to its output pin, on only in bypass, so that its resistance stays flat over the DAC range, and the buffer's disable signals |

The buffer (237 × 392 µm) and the bias (78 × 62 µm) are drawn by `layout/buffer.py` and `layout/bias.py` from the PDK's PCells. Every part of their N+Activ outside NWell lies within 14.17 µm of a substrate tie, against the 20 µm of rule LU.b (`make latchup` in the CI run of this version).

## Results

The corners are tt (1.2 V, 27 °C), ss_cold (1.14 V, 0 °C, wcs passives) and ff_hot (1.26 V, 85 °C, bcs passives). Every bench that holds the buffer or the bias simulates Magic's capacitance extraction of their layouts, with the buffer's parallel fingers merged exactly, and the other cells are simulated from their schematics with the PDK's junction areas and cparasitic wire loads. The Source column says what each row's bench simulates. A row with samples gives the worst of its fixed-seed mismatch samples, and "not run" marks a row that the named runs did not measure. The rows not yet met are listed in `signoff/pending` with their causes.

<!-- results: written by kenthal/datasheet.py (make plots) from a run's values.csv -->

The figures come from `signoff run signoff/kenthal.toml` in the CI run of this version.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|
| channel_typ | ≥ 45 | 56.44 | – | – | dB | extracted buffer and bias |
| channel | ≥ 40 | 56.44 | 41.51 | 60.71 | dB | extracted buffer and bias |
| bias_startup | ≤ 5 | 0 | 0.02702 | 0.0015 | us | extracted buffer and bias |
| sfdr_trimmed | ≥ 50 | 57.86 | 38.35 | 73.17 | dB | extracted buffer and bias |
| sfdr_trimmed_typ | ≥ 58 | 57.86 | – | – | dB | extracted buffer and bias |
| gain_error_trimmed | ≤ 0.1 | 0.03461 (8 samples) | 0.03573 (8 samples) | 0.08747 (8 samples) | % | extracted buffer and bias |
| offset_trimmed | ≤ 0.8 | 0.171 (8 samples) | 0.16 (8 samples) | 0.1165 (8 samples) | mV | extracted buffer and bias |
| power | ≤ 10 | 5.445 | – | – | mW | extracted buffer and bias |
| search_converges | ≤ 48 | 10 (8 samples) | 9 (8 samples) | 10 (8 samples) |  | model, parameters from the extracted buffer and bias |
| model_agreement | ≤ 3 | 1.035 | – | – | dB | model against the extracted buffer and bias |
| logic_bench | ≤ 0 | 0 | – | – |  | RTL in Icarus |
| logic_reset | ≤ 0 | 0 | – | – |  | RTL in Icarus |
| flow_setup_slack | ≥ 0 | 0.8969 | – | – | ns | RTL through the OpenROAD flow |
| flow_hold_slack | ≥ 0 | 0.0525 | – | – | ns | RTL through the OpenROAD flow |
| flow_route_violations | ≤ 0 | 0 | – | – |  | RTL through the OpenROAD flow |

<!-- end of results -->

The trim at nominal devices reads as follows at each corner, from the sfdr runs of the same CI run. The search runs on the real-number model, and the gain error and offset after trim are confirmed by one sweep of the whole calibration path on transistors. Gain error and offset are taken through the calibration path, from the test DAC at the hold nodes to the outputs. The sampling switches' charge injection lies outside that path and the trim does not remove it, so from inp and inn in normal mode the gain is lower and the offset larger, and on one mismatch sample at ff_hot in a run of commit 4c81c98 the offset exceeded 0.8 mV.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Gain error before trim | −1.10 | +1.76 | −0.10 | % |
| Codes after trim (p1, p2, p3, p4) | 185, 185, 255, 255 | 76, 76, 0, 0 | 175, 175, 255, 255 | |
| Search iterations on the model | 10 | 8 | 8 | |
| Rounds on transistors | 1 | 1 | 1 | |
| Model against the buffer at the converged codes | 29.0 | 12.6 | 13.6 | µV |
| Gain error after trim, transistors (model) | +0.0240 (+0.0213) | −0.0135 (−0.0149) | −0.0452 (−0.0417) | % |
| Offset after trim | −0.0001 | 0.0000 | −0.0007 | mV |
| SFDR after trim, transistors | 57.86 | 38.35 | 73.17 | dB |
| SFDR after trim, model | 56.83 | 38.77 | 66.80 | dB |
| Power | 5.45 | 3.63 | 7.79 | mW |

At every corner the transistors' estimate signs at the model's converged codes agree with the model's, so one round suffices. At ss_cold the odd lever works against its polarity (row `odd_lever_sign`), so the search runs p3 and p4 to 0 and the trimmed SFDR (38.3 dB) falls below the untrimmed one (41.5 dB). The trimmed SFDR also falls under 50 dB with typical devices at 0 °C and 1.14 V, for the same cause, and with slow devices at 85 °C and 1.14 V, where the trim ends at codes 85, 85, 0 and 0 and reads 46.7 dB (row `sfdr_trimmed_slow_hot`): the headers raise the load most there, so unity gain leaves the pair at its lowest current, and the third harmonic leads. At tt the model reads 1.0 dB less SFDR than the transistors (row `model_agreement`, at most 3 dB), and the trimmed 57.9 dB lies 0.14 dB under the 58 dB stretch row. At ff_hot the model reads 6.4 dB less, and the specification compares the two at tt alone.

`make crossed_trim` runs the trim at nominal devices at the twelve crossings of typical, slow and fast devices with 1.14 and 1.26 V and 0 and 85 °C. In its run on this version the gain started between 0.10 and 1.87% from unity and trimmed under 0.1% at every crossing, at most 0.095% with fast devices at 85 °C and 1.14 V.

`make mismatch` runs the trim over 30 fixed-seed mismatch samples at tt, each searched on a model of its own sample and confirmed on transistors. Its figures come from its run on this version.

| Figure over 30 samples | Worst | Sample | Mean | Sigma | Unit |
|---|---|---|---|---|---|
| Gain error after trim | −0.0459 | 30 | −0.0076 | 0.0242 | % |
| Offset after trim | +0.182 | 19 | +0.0206 | 0.0933 | mV |
| Search iterations on the model | 11 | 23 | | | |

Every sample meets the gain error and offset rows, 29 of them in one round and sample 3 in two, where the transistors' gain sign at the model's codes differed from the model's. The model's gain error at the final codes lies within 0.0042% of the transistors'. `kenthal_cal` on each sample's model reached the codes of `kenthal/search.py` at every iteration. Two samples start with a gain error over 3% (worst 3.11%, sample 13), inside the reach of p1 + p2 but over the `gain_before_trim` row.

## Curves

The spectra and the search plots are drawn by `make plots` from the run folder of `signoff run signoff/kenthal.toml` in the CI run of this version. They show the thru and sfdr benches on the extracted buffer and bias with the other cells from schematics, and the model's held samples from Icarus at the same codes. Each spectrum holds 64 samples of a 242.1875 MHz input, taken 20 ps before each track phase, at reset codes (thru) and at the trimmed codes (sfdr). The third harmonic folds to 226.6 MHz.

![Spectrum before and after trim, tt](spectrum_tt.png)

![Spectrum before and after trim, ss_cold](spectrum_ss_cold.png)

![Spectrum before and after trim, ff_hot](spectrum_ff_hot.png)

The search plots show the codes of each round of the search on the model, from reset codes, as the sfdr bench's trim prints them. The second line of each title gives the gain error and offset that the sweep of the whole path on transistors confirmed at the final codes. A plot ends where the search state repeats, and the rest of the 96 iterations repeats that state.

![Codes over the search, tt](search_tt.png)

![Codes over the search, ss_cold](search_ss_cold.png)

![Codes over the search, ff_hot](search_ff_hot.png)

The mismatch plot comes from `make mismatch` (the trim over 30 samples at tt on the extracted buffer and bias) and shows the gain error and offset after trim of every sample, confirmed on transistors, with the model's figures at the same codes. The dashed lines are the specification's limits.

![Trimmed gain error and offset over 30 mismatch samples at tt](mismatch_tt.png)

The model's SFDR over input frequency comes from `make sfdr_frequency`, which runs the model's thru bench in Icarus at 16 coherent input frequencies from 7.8 to 242.2 MHz, on the parameters and trimmed codes that the sfdr runs of this version at the three corners wrote into their folders (`make sfdr_frequency SFDR_RUNS=...` with those folders). The stars give the transistors' SFDR of the same runs near Nyquist. The switches of the model are fitted on the near-Nyquist sine's trajectory, and no transistor run checks the lower frequencies. At every corner and frequency the third harmonic sets the SFDR, which moves by under 2.3 dB over the band.

![SFDR of the model over input frequency at the trimmed codes](sfdr_frequency.png)

The layout pictures are drawn from the GDS that `make layout` builds, by `make doc/buffer_layout.png doc/bias_layout.png`.

![Buffer layout, 237 × 392 µm](buffer_layout.png)

![Bias layout, 78 × 62 µm](bias_layout.png)
