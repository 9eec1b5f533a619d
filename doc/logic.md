# Calibration logic

`kenthal_cal` (`rtl/kenthal_cal.sv`) runs the channel's calibration in hardware. It steps the test DAC, reads the bench digitizer's codes for every level through the bypass and through the buffer, forms the gain, offset, odd and even estimates, and moves the four tail codes by the sign-driven search of the architecture. Its codes follow `kenthal/search.py` exactly: the same integer sums, the same dead zones, the same step halving, saturation, floor-step repair and `done`. It runs at 100 MHz from one clock.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 100 MHz clock |
| rst_n | input | 1 | Reset, active low, asynchronous. Release is synchronised inside |
| p1, p2, p3, p4 | output | 8 | Tail codes, 128 after reset |
| dac | output | 6 | Test DAC code, 63 in normal mode |
| cal | output | 1 | Calibration mode |
| bypass | output | 1 | Digitizer sees the DAC level (x) rather than the buffer output (y) |
| done | output | 1 | Every step at 1 LSB or idle, and no code moved by more than 1 LSB over the last four iterations |
| updated | output | 1 | One-cycle pulse when the codes take the result of an iteration |
| sample_request | output | 1 | The logic takes a reading in this cycle if `sample_valid` is high |
| sample_valid | input | 1 | `sample_code` holds a conversion |
| sample_code | input | 14 | Digitizer code, two's complement, synchronous to `clk` |
| freeze | input | 1 | Hold the present codes, `cal` and `bypass` low. Synchronised inside |
| override | input | 1 | Load `tester_p1` to `tester_p4` into the codes, `cal` and `bypass` low. Synchronised inside |
| tester_p1 to tester_p4 | input | 8 each | The tester's codes |

## Digitizer interface

A reading is taken on the rising edge of `clk` at which both `sample_request` and `sample_valid` are high. The logic raises `sample_request` only once the settling wait after the last change of `dac`, `cal` or `bypass` has passed, and drops it in the cycle after it has taken the code. The digitizer must present a code converted no earlier than the cycle in which `sample_request` rose. A free-running digitizer may hold `sample_valid` high, and a converting one may answer a request after any number of cycles. A code that arrives while `sample_request` is low is ignored.

## One iteration

With `cal` high the logic sets `bypass` high and reads x at DAC codes 0 to 63, then sets `bypass` low and reads y at codes 0 to 63, so the hold nodes recharge from vss once an iteration, at code 0 (DR16). Every reading waits `SETTLE_CYCLES` cycles (147, or 1.47 µs) after the last change of `dac`, `cal` or `bypass`. The estimates then take about 800 cycles, the codes are updated with a pulse on `updated`, and the next iteration starts at once. An iteration takes about 19,800 cycles (198 µs), most of it in the waits, and the 96 iterations of the search bench take 19.0 ms (the search bench on the model in Icarus).

| Phase | Readings | `cal` | `bypass` | `dac` |
|---|---|---|---|---|
| x | 64 | 1 | 1 | 0 to 63 |
| y | 64 | 1 | 0 | 0 to 63 |
| Estimates and update | none | 1 | 0 | 63 |

In normal mode, which holds after reset and while `freeze` or `override` is asserted, `cal` and `bypass` are low and `dac` is parked at 63.

## Settling wait

`SETTLE_CYCLES` is set by the settle bench (`kenthal/settle.py`, bench `settle` of `signoff/kenthal.toml`). The bench drives the calibration path (test DAC, calibration switch, hold capacitors, buffer with its four tail arrays at code 128, bypass mux and the 200 fF loads) with the logic's own changes of `cal`, `bypass` and `dac`, and measures after each change the time from which outp − outn stays within 30 µV (half an LSB of the bench digitizer) of the level that the new state settles to. Each state runs for a window of 0.8 µs after an x step, 1.2 µs after a y step, 1.5 µs after the start and the restart and 2 µs after the fall of `bypass`. The level at the end of the window counts as final only if the trace moved less than 10 µV over the window's last quarter and less than 1 µV is judged to be left, and otherwise the run fails, as it does on a failed operating point or a missing trace. The sampling switches are off in calibration and are left out, so ideal 70 Ω switches hold the hold nodes at the input common mode in normal mode.

The bench runs seven segments of one iteration's sequence, each from the operating point of the state before it, which is the state that the logic leaves settled when it makes the change:

| Segment | Changes |
|---|---|
| Start | Normal mode to x at code 0 (`cal` and `bypass` rise, `dac` steps from 63 to 0), then x from 0 to 1 |
| x at the quarter taps | x into codes 14 to 16, and into 47 to 49 |
| Fall | x at code 63 to y at code 0 (`bypass` falls, `dac` steps from 63 to 0), then y from 0 to 1 |
| y at the quarter taps | y into codes 12 to 16, and into 45 to 49 |
| Restart | y at code 63, held through the estimates, to x at code 0 of the next iteration |

A one-code step moves dacp and dacn one tap apart, because dacp takes tap i and dacn the mirror tap 63 − i. Each tap sees the string's Thevenin resistance R u(1 − u) (u = i/63), and the two taps share R u² of it, so the step that the digitizer sees is driven through R u(1 − 2u) below the middle and R (1 − u)(2u − 1) above it. That resistance vanishes at the ends and at the middle, where the steps are fastest, and peaks at the quarter taps (codes 16 and 47). A step that carries through several tree levels also moves their inner nodes and is slower than its neighbours (the y step into code 16 by 11 to 38% over the three corners). The subset therefore holds the steps around both quarter taps, including the carries 11 → 12, 15 → 16 and 47 → 48. The x steps follow the same shape into the 200 fF loads rather than the 660 fF hold capacitors and the buffer's input, so the subset holds fewer of them, and none came within 25% of the slowest y step at any corner. `make settle_full` runs the whole sequence of 129 changes at the three corners (`kenthal/settle.py --full`). There no step outside the subset came within 6% of the subset's slowest x step or within 8% of its slowest y step, and the slowest change of each kind was the one that the subset found.

The figures below are in ns, from `signoff sim signoff/kenthal.toml settle --corner X --samples 0` with the extracted buffer and bias and the other cells from their schematics.

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| Start from normal mode | 368.7 | 767.7 | 181.9 |
| Slowest x step (into code 16) | 394.7 | 468.6 | 363.4 |
| Fall of `bypass`, recharge from vss | 585.4 | 1222.3 | 403.2 |
| Slowest y step (into code 16) | 575.6 | 709.0 | 513.6 |
| Restart | 287.8 | 643.9 | 167.0 |
| Slowest change (`settle.wait_ns`) | 585.4 | 1222.3 | 513.6 |
| CPU of the run, s | 79 | 83 | 66 |

The slowest change is the fall of `bypass` at tt and ss_cold and the y step 15 → 16 at ff_hot. At ss_cold the fall takes 1.22 µs, more than the 1 µs minimum, because the p-side hold node recharges from vss to tap 0 (0.7 V) through the DAC tree, whose transmission gates have little overdrive near 0.7 V at the slow corner. It slews at about 1 mV/ns for its first 400 ns. A wait of 1 µs would have read the first y of every iteration about 0.5 mV short there. `SETTLE_CYCLES` is 147 (1.47 µs), the 1222 ns at ss_cold with a 20% margin, rounded up to whole cycles. The margin also covers what is left of earlier changes at a reading. The row `settle_wait` holds `settle.wait_ns` under `SETTLE_CYCLES` × 10 ns at every corner, so a wait that grows past the logic's fails CI, and `tests/test_logic.py` checks that the row and every copy of the parameter (`tb/`, `model/`) follow the RTL. The bench runs at sample 0 only, because its waits are set by the string's resistance against the hold, load and tree capacitances, which mismatch moves by far less than the margin.

The model's calibration time constants are fitted from the same sequence (`doc/model.md`), and the trim checks on the model that the logic reads settled levels with this wait and misreads with one cycle less than the transistors need.

## Estimates and update

The estimates are the integer forms of `search.estimate`. From the sums of x, x², x³, x⁴, x⁶, y, xy, x²y and x³y over the 64 levels the logic forms the least-squares denominator D = 64 Σx² − (Σx)², the scaled slope 64 Σxy − Σx Σy and intercept Σy Σx² − Σx Σxy, gain = slope − D, and the residual moments odd = D Σx³y − intercept Σx³ − slope Σx⁴ and even = D Σx²y − intercept Σx² − slope Σx³. Nothing is divided. A dead zone of a/b is tested as b·|estimate| ≤ a·scale, with scale D for gain and offset, D Σx⁶ − 64 (Σx⁴)² for odd and D (64 Σx⁴ − (Σx²)²) for even, which is the reference's zone multiplied by its positive denominators. An estimate inside its zone reads 0. Every sum and product is held at a width that no input of 14 bits can overflow, so the codes agree with the reference for any digitizer codes, not only for a working channel. A sweep whose x does not vary gives D = 0, every estimate then reads 0 and the codes hold, where the reference raises an error.

The update follows `search.update`: each nonzero estimate halves its step (32 down to 1) when its sign differs from the last nonzero one, the levers move as Harpe's equation (9) with the polarities of `kenthal/levers.py`, the moves of p3 and p4 are limited to 1 LSB when the odd and even steps are both at 1, and the codes saturate at 0 and 255.

## Freeze and override

`freeze` holds the present codes and `override` loads the tester's codes. Either one aborts the iteration in progress, drives `cal` and `bypass` low and parks the DAC. When both are asserted `freeze` wins, so the codes stay as they were, including codes that an override loaded earlier. When `override` is released the search starts again from the tester's codes with steps of 32, as `search.run` does from a start point. When `freeze` is released the search continues with its steps and signs and takes the aborted iteration again from its first reading.

Both pins and `rst_n` pass through two-stage synchronisers, so the outputs follow them after two or three cycles. The logic comes out of reset frozen until `freeze` has been sampled. You must set the tester's codes before raising `override` and hold them steady while it is asserted, because they are not synchronised.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| SETTLE_CYCLES | 147 | Cycles from a change of `dac`, `cal` or `bypass` to the first edge at which a reading can be taken, at least 100 (1 µs). Set by the settle bench (section Settling wait) |
| GAIN_POLARITY, OFFSET_POLARITY, ODD_POLARITY, EVEN_POLARITY | 1, 1, −1, −1 | Lever polarities, as in `kenthal/levers.py` |
| GAIN_ZONE_NUM / _DEN | 3 / 10000 | Gain dead zone, a fraction of unity gain |
| OFFSET_ZONE_NUM / _DEN | 3 / 1 | Offset dead zone in digitizer LSB |
| ODD_ZONE_NUM / _DEN | 1 / 503316480000 | Odd dead zone, cubic coefficient per LSB² |
| EVEN_ZONE_NUM / _DEN | 1 / 122880000 | Even dead zone, square coefficient per LSB |

Each numerator and denominator must be below 2^56. The test `tests/test_logic.py` fails if the defaults differ from `kenthal/levers.py`.

## Implementation

A small engine forms the sums as the readings arrive and the estimates after the last one, from a 95-word program. Its accumulator P and the registers wider than one word (the sum of x⁶ and a scratch register) hold two 71-bit words and rotate by one word every cycle, and every operation takes the low word and then the high word, so the adder and the operand selector are 71 bits wide. Multiplications take two multiplier bits per step (radix-4 Booth digits). The 64 x readings are kept in a store that rotates by one reading every cycle and is written and read as each slot passes, so it needs no multiplexer per bit. Registers that are written before they are read take the raw reset, and the control registers take the synchronised one.

## Verification

`signoff sim signoff/kenthal.toml logic` runs `python3 -m kenthal.logic`, which replays every recorded case in `tests/cases/search_*.json` against the reference in Icarus (`tb/kenthal_cal_tb.sv`) and then runs the reset test (`tb/kenthal_cal_reset_tb.sv`). For each case the script runs the reference for 96 iterations on the recorded readings and writes its codes next to the readings. The bench's digitizer answers with the recorded code for the level and codes that the logic asks for, marks a random half of its cycles valid, and shows noise while it is not valid. After every iteration the bench compares the codes and `done` with the reference, and in every cycle it checks the sequence:

- reset values (codes 128, `cal`, `bypass`, `done` and `updated` low, `dac` 63) and no unknown output,
- at least `SETTLE_CYCLES` cycles between the last change of `dac`, `cal` or `bypass` and every reading,
- 64 x readings with `bypass` high and then 64 y readings with it low, in code order, before every update,
- `dac` at 63 and `bypass` low whenever `cal` is low, and no unknown output, so every code lies inside 0 to 255,
- `freeze`, `override`, and both together, asserted in the x phase, the y phase, the estimates and the first wait of an iteration: `cal`, `bypass` and requests low, no update, the held or the tester's codes, and afterwards the reference's codes again.

| Case | Source | What it covers |
|---|---|---|
| search_tt_sample_8 | Transistor sweeps, tt sample 8 (earlier buffer) | Odd and even at the floor step together, codes that would toggle by 2 LSB |
| search_ff_hot | Transistor sweeps, ff_hot | Coupled levers: offset trims again after an even step moves it at its floor step (DR9), 43 sweeps |
| search_ss_cold | Transistor sweeps, ss_cold | p3 and p4 pinned at 0 |
| search_tt_sample_6 | Transistor sweeps, tt sample 6 | p3 and p4 pinned at 255 |
| search_full_scale | Synthetic transfer from `tests/cases/full_scale.py` | Readings over the whole 14-bit range with clipping, so the sums come near their widest, and p3 and p4 on both rails |

The transistor cases were written by `signoff sim benches/record.toml record --corner CORNER --samples N` (`make record`), which runs `kenthal/record.py` on the schematic channel. The reset test holds reset with every other input unknown, releases it, runs two iterations with a digitizer whose code is unknown whenever it is not valid, and resets again in the y phase. It counts every unknown output bit in every cycle after reset as `reset_unknowns`.

The planted fault `tests/faults/settle_one_short.patch` compares the settle count one short, so every reading comes 146 cycles after a change. The logic bench catches it.
