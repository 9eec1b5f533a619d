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

Every figure below is a schematic-level ngspice simulation with the PDK's junction areas and cparasitic wire loads. No block is drawn yet, so no figure comes from an extracted layout, and no model exists yet. The figures come from `signoff run signoff/kenthal.toml` on this version, where its runs failed on a recoverable singular Newton step, from `signoff sim` of the same benches after that check was corrected (marked †). Each cell gives the worst value at that corner, over eight fixed-seed mismatch samples where the row has them.

@RESULTS@

@RESULTS_TEXT@

## Crossed corners

`make crossed` runs every block bench at four corners that the locked three don't cover: ss at 1.14 V and 85 °C (ss_hot), ff at 1.14 V and 85 °C (ff_hot_low), ss devices with bcs passives at 1.14 V and 0 °C (ss_bcs), and ff devices with wcs passives at 1.26 V and 85 °C (ff_wcs). The table it writes is `doc/crossed_corners.md`. On the first cut these runs showed a tail margin of −24 mV and an output common mode of 0.745 V at ff_hot_low, 254 µV of bypass level error there, a 43.6 ps switch gate fall at ss_hot and a failed operating point of the boot switch at ss_bcs. The switch now meets its rows at every crossed corner. The buffer still misses its tail margin at ss_hot (−2.6 mV) and its output common mode at ff_hot_low (0.786 V), and both cases stand as rows at the locked corners (`buffer_headroom_slow_hot`, `buffer_output_common_mode_fast_low`), together with `bypass_level_fast_low` and `switch_edge_slow_hot`.

## Run time

@RUNTIME@

## Set-up

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice with its shared library, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists the cells and runs the main job at typical side by side (trim, the trimmed and untrimmed thru runs, start-up), then prints the results table from the run folders |
| `make check` | Runs the tests (`python3 -m pytest -q tests`) and `signoff run` on every configuration in `signoff/` |

`bash .ci/run` installs what it uses and runs `make check`, as CI does, and prints its wall and CPU time. Longer runs are make targets whose results are recorded: `make corners` runs every deck bench at the three corners without mismatch, `make crossed` the block benches at the crossed corners, `make mismatch` the trim over 30 fixed-seed samples at tt with the spread of the trimmed gain error and offset, and `make plots` redraws the datasheet plots from the last `signoff run` (it needs matplotlib).

## Repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells and their symbols |
| spice/ | The top level `kenthal_channel` |
| benches/ | ngspice decks of the block and channel benches, `blocks.toml` with the block benches and their rows, and `crossed.toml` for the crossed corners |
| kenthal/ | Digitizer, estimates, search, trim and SFDR benches, operating-point and steady-state checks, spectra and plots |
| signoff/ | The configuration, the copy of the locked limits and the pending list |
| tests/ | Tests of the measurement and search code, recorded search cases in `cases/` and the planted faults in `faults/` |
| doc/ | Datasheet, design review, design failures, the crossed-corner table and plots |
