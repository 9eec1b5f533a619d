# Real-number model of the channel

`model/kenthal_channel.sv` is a SystemVerilog model of the whole channel that runs in Icarus (`iverilog -g2012`). It has the channel's ports, with a real differential input and real outputs in place of the analog pins, and it takes every parameter from block simulations that the same command bench runs at the same corner and mismatch sample. The trim bench runs the search on it, and the sfdr bench compares its SFDR with the transistors' at the trimmed codes.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| clk | input | logic | High is track, the falling edge samples. Ignored while `cal` is high |
| cal | input | logic | Main switches off, hold nodes on the test DAC |
| bypass | input | logic | Buffer off, pins on the test DAC |
| dac | input | logic [5:0] | Test DAC code |
| p1, p2, p3, p4 | input | logic [7:0] | Tail codes |
| vin | input | real | Differential input in volts, about the common mode `VCM` (0.85 V) |
| outp, outn | output | real | Output pins in volts |

The bench digitizer (`model/digitizer.sv`) quantizes `outp − outn` to 14 bits over ±0.5 V on the clock edge that sees `request`, and presents the code with `valid` one cycle later. Halves round away from zero, which is where it can differ from `kenthal.measure.digitize`.

## Static transfer

The buffer's output is tabulated at the 64 hold levels that the DAC sets, with each tail current taken as its fixed part plus its enabled units:

    I_k(c) = F_k + sum of u_k,b over the set bits b of c
    y(c) = base + sum_k L_k(I_k) + sum_pairs d_m d_n q(d_m, d_n) + e0 + sum_k g_k (I_k - I_k*)

`L_k` is the change of y when lever k alone leaves its base code, tabulated at codes 0, 64, 128, 192 and 255 and interpolated quadratically in I_k through the three nearest codes, because gain follows the square root of the tail current. The cross terms of p1 with p2 and of p3 with p4 are `d_m d_n` (the currents' distances from the base) times a bilinear interpolation of their values at the four corners of each pair. That is 25 DC sweeps of the buffer and its arrays. Between the 64 levels the model interpolates a cubic through the four nearest, and it adds the change of y with the hold common mode, so that the normal-mode pedestal is seen.

The unit currents come from the buffer's supply at codes 128 and 127 and at 127 with each lower bit cleared, so that every lower unit is taken at one operating point and the top unit gives the step from 127 to 128 as measured. Units taken each alone from code 0, or added one at a time from code 0, carry the array's compression into their values: on the schematic at ff_hot they showed steps of 0.52 and 1.35 LSB where the array steps by 0.10 LSB. The supply sees only the sum of the fixed parts, which is split in the ratio of the fixed devices' widths in the netlist (the tail_array instances of a schematic, or the devices from s1 to s4 gated by vbmon or vbxon in an extraction). A constant error in a fixed part moves that lever's axis alone and leaves the interpolation unchanged.

## Dynamics

| Part | Model | Fitted from |
|---|---|---|
| Hold nodes in calibration | First order toward the DAC level, time constant `t_end + (t_peak − t_end) 8u(1 − 2u)` with u the nearer of i/63 and 1 − i/63 | The y steps 0 to 1 and 15 to 16 of the settle bench's sequence |
| Recharge after `bypass` falls | First order from 0 V toward the DAC level, until `dac` next changes, time constant `t_recharge`. It carries the buffer's turn-on too | The fall of `bypass` in the same sequence |
| Pins in bypass | First order toward the bypass level, the same shape with their own pair | The x steps 0 to 1 and 15 to 16 |
| Entry after `bypass` rises | First order toward the bypass level, until `dac` next changes, time constant `t_entry` | The start from normal mode |
| Pull-down in bypass | Hold nodes at 0 V at once | (faster than any wait) |
| Output | First order toward the buffer's output, time constant tau(y) | Small-signal phase at 1 GHz at three hold levels |
| Tracking | First order from the input, the input linear between its updates | The switches' hold nodes during track |
| Sampling instant | `dt = A(x) (1 − c x')`, `A(x) = a0 + a1 u + a2 u²` | Ramps on the near-Nyquist sine's trajectory |
| Pedestal, memory, feedthrough | `h = h_open + p(u) + m (h_open − h_last)`, then `+ k (x − x_open)` during hold, p cubic | The hold nodes 0.8 ns and 0.965 ns after each edge |

The sampling instant follows *Digital Compensation of Sampling Instant Errors in the Track-and-Hold Portion of an ADC* (Shi and Redfern), section 2.1, equation (9), in which A(x) stands for (V_c − V_th − x) T_ct / V_c. It is quadratic here because a bootstrapped gate follows its input. The switch bench is the channel without its test DAC (whose trees idle in normal mode), driven like the thru bench through 50 Ω, with both switches fitted as one, because separate fits differ by their fitting noise alone.

Each calibration time constant is the one with which a first-order step of the event's own size (one code, or the 0.3 V of the hold nodes' difference after the fall) reaches 30 µV in the time that the settle bench's transient measured, so the model needs the same wait as the transistors at the fitted events (`doc/logic.md`, section Settling wait). The trim and the sfdr bench run that transient's start, fall and end and quarter steps at their own corner and sample, from `kenthal/settle.py`. A one-code step moves dacp and dacn one tap apart, so its source resistance is the tap's Thevenin resistance u(1 − u) less the u² that it shares with the mirror tap, which gives the shape 8u(1 − 2u), zero at the ends and the middle and 1 at the quarter taps. The time constants at tt were 31.7 to 99.9 ns for the hold nodes, 18.0 to 68.5 ns in bypass, 63.6 ns for the recharge and 40.0 ns for the entry (trim at tt, samples 0, extracted buffer and bias). The model leaves out the carries through the DAC tree, which make the y step into code 16 slower than its neighbours by 11 to 38% (`make settle_full`), and the recharge's slewing at ss_cold.

The model takes a change of `cal`, `bypass` or `dac` only after it has moved every node up to that instant under the controls before it, and it moves its nodes a quarter of the shortest pending time constant at a time, so a reading can lag the continuous response by that much. In calibration the pins follow the hold nodes at the hold nodes' pace once they trail them by no more than their lag, because stepping at the buffer's picosecond output time constant would cost about 10^5 steps per recharge.

## Runs

| Bench | Runs the model | Figures |
|---|---|---|
| trim | `model/search_bench.sv` with `model/search_bridge.sv`, through which `kenthal/search.py` sets the codes of each iteration and reads its 64 x and 64 y. Each level is converted `SETTLE_CYCLES` cycles after a change of `dac`, `cal` or `bypass`, as the logic does | `iterations`, `done`, `model_gain_error_pct`, `model_offset_mv`, `model_error_uv`, `rounds`, `codes_moved`, `logic_differences`, `sequence_wait_ns`, `model_reading_error_uv`, `model_short_wait_error_uv` |
| sfdr | `model/thru_bench.sv`, the thru bench's sine at 242.1875 MHz and its 64 samples 20 ps before each track phase, at the trimmed codes | `model_sfdr_db`, `model_delta_db` |

The trim searches on the model from reset codes and sweeps the buffer at the converged codes. Where the signs of the four estimates on that sweep differ from the model's, it matches the model to the sweep (e0 above), and from the second round on also to sweeps 8 codes either side along each lever that moved in the last round (g_k), then searches again from reset. It stops when the signs agree, when no code moves by more than 1 LSB, or after three rounds, and then confirms the gain error and offset with one sweep of the whole calibration path. `iterations` is taken from the last search on the model.

The calibration logic runs on the same model once the rounds are done, in place of the bridge, when the trim is given `--logic rtl/kenthal_cal.sv` (as `signoff/kenthal.toml` does). The search bench is then compiled with `KENTHAL_LOGIC` defined and records every reading and every update of the codes, and the trim replays `kenthal/search.py` on the same readings and prints how many iterations end at other codes (`logic_differences`). The logic runs until the reference has settled and eight iterations more, because its register-level run costs about 1 CPU-s an iteration. The logic must have the bridge's ports, and a reading is taken on the clock edge that sees both `sample_request` and `sample_valid`.

The trim then compares every level that the model converted for the logic with its settled value (`model_reading_error_uv`, row `model_reads_settled`, at most 30 µV), and runs one iteration of the bridge with waits one cycle shorter than the slowest change of its own transient needs (`model_short_wait_error_uv`), which must read an error over 30 µV if the waits matter on the model. The bridge converts exactly its wait after every change, while the logic also waits for its estimate engine, which holds a reading back only with waits under about 120 cycles (the search bench on the model with a 30-cycle wait, where the first y came 116 cycles after the fall). With the trim at samples 0 on the extracted buffer and bias, the model read every level within 0.005 µV of its settled value with 147 cycles and up to 34.9 µV off with 58 cycles at tt (the transistors need 585 ns), and within 4.2 µV with 147 cycles and up to 31.4 µV off with 122 cycles at ss_cold (1222 ns).

The parameters are written to `kenthal_parameters.svh` in the run folder and compiled into each run. They are never committed.

## Terms left out

The model leaves out the buffer's slow doublet (on the schematic, 0.25% of gain settling over about 5 ns, from the tail bias), kickback beyond what the memory term of the switches carries, the switches' mismatch, droop beyond the strobe, and noise. At tt with nominal devices and the drawn buffer, the model's SFDR at the trimmed codes was 0.86 dB below the transistors' (0.30 dB on the schematic buffer).
