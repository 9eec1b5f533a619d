# Kenthal track-and-hold channel

Kenthal samples a 0.6 Vpp differential input at 500 MS/s and holds it for one ADC channel of an interleaved converter on IHP SG13G2. It trims its own static transfer: a 6-bit test DAC drives known levels into the hold node, the bench digitizer reads each level once through the bypass (x) and once through the buffer (y), and a sign-driven search moves the four tail codes of the buffer until y matches x. The technique follows *Analog Calibration of an Open-Loop Track-and-Hold Circuit* (Harpe, Zanicopoulos, Hegt and van Roermund), sections II-C and III.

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

## Operation

In normal mode `cal` and `bypass` are low. The boot switches track the input while `clk` is high and sample on its falling edge onto the 630 fF hold capacitors, and the buffer drives the held level into the outputs for the rest of the period. You read the output 20 ps before the next track phase.

For calibration you hold `cal` high, which turns the main switches off and connects the test DAC to the hold nodes. For each code i from 0 to 63 the digitizer reads x_i with `bypass` high and y_i with it low. In bypass the calibration switch opens and pulls both hold nodes to vss, so the disabled input pair cannot leak between the outputs while x is read. A least-squares line through (x_i, y_i) gives the gain and offset estimates, and the residual gives the odd and even estimates of Harpe's equations (4) to (7). Each estimate moves its lever by a step that starts at 32 LSB and halves at each sign change down to 1 LSB, and an estimate inside its dead zone holds its codes. After 96 iterations you return `cal` and `bypass` low and keep the codes.

The DAC needs up to 0.7 µs to settle to half a 14-bit LSB after a code step, so a reading must wait at least 1 µs after every change of the DAC code, `cal` or `bypass`.

## Blocks

| Block | Contents |
|---|---|
| clock_buffer | NAND of clk and not cal, then skewed inverter chains to trk and trkb. At the sampling edge trk falls before trkb rises, and at the start of track trkb falls before trk rises |
| boot_switch | 26 µm switch with a 1 pF boot capacitor, discharged through a 72 µm cascode over a 24 µm device, so that no device sees the boosted gate across it |
| hold capacitors | cap_cmim 20.5 × 20.5 µm on each side, five times the buffer input, with crossed dummy switches for feedthrough |
| cal_switch | Transmission gate from each DAC output to its hold node, on while cal is high and bypass low, and a pull-down on each hold node in bypass |
| buffer | Degenerated pair 70/0.13 µm with Rs, rppd loads behind PMOS headers, cross pair 10/0.4 µm in strong inversion, four tail arrays |
| tail_array | One fixed device and eight binary-weighted devices, one instance per bit. The fixed gate sits on the shared tail bias, and each bit's gate is switched between the bias and vss |
| bias | Constant-gm beta multiplier on an rppd resistor of the load width, with start-up, and diodes of the tails' length for vbm and vbx |
| test_dac | 63 rppd segments of 9.3 kΩ between refp and refn, a PMOS enable at refp and two 6-level transmission-gate trees (p takes tap i, n takes tap 63 − i) |
| bypass_mux | Transmission gate from each DAC output to its output pin, on only in bypass, and the buffer's disable signals |

## Verification

Every figure is a schematic-level ngspice simulation with the PDK's junction areas and cparasitic wire loads, run by `signoff` at three corners (tt at 1.2 V and 27 °C, ss_cold at 1.14 V and 0 °C with wcs passives, ff_hot at 1.26 V and 85 °C with bcs passives) and, for the trim rows, eight fixed-seed mismatch samples at each corner. The results table with the run behind each figure is in the README, and every row not yet met is listed in `signoff/pending`.
