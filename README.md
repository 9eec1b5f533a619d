# Kenthal

Kenthal is one channel of the track-and-hold front end of a time-interleaved ADC, on IHP SG13G2 at 1.2 V. A bootstrapped NMOS switch samples the 0.6 Vpp differential input onto MIM hold capacitors at 500 MS/s, and an open-loop buffer drives the held level into the next stage's 200 fF sampling capacitors. The buffer is a resistively degenerated NMOS pair with rppd loads, linearised by a small cross-coupled pair, and each of its four tail sources is one fixed device plus eight binary-weighted devices. A 6-bit rppd-string test DAC, a calibration switch and a bypass let the channel measure its own static transfer, and a sign-driven search trims the four tail codes from those measurements.

```
 inp/inn ─► boot_switch ×2 ─► hold ─► buffer + 4 tail arrays ──────────────► outp/outn (200 fF each)
                 ▲           630 fF ▲               ▲ vbm, vbx                  ▲
 clk ─► clock_buffer          cal_switch ◄─ test_dac ┼──────── bypass_mux ──────┘
                                                ▲    │
                                   refp/refn ───┘   bias (constant gm)
 p1..p4, dac, cal, bypass ◄── search (kenthal/search.py) ◄── bench digitizer codes
```

## Results

RESULTS_TABLE

## Set-up

The project needs the `signoff` command (the project's sign-off tool, installed on the machine), ngspice with its shared library, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Netlists the cells and runs the main job at typical: trim, the trimmed thru transient, the untrimmed thru transient and start-up, then prints the results table |
| `make check` | Runs the tests (`python3 -m pytest -q tests`) and `signoff run` on every configuration in `signoff/` |

`bash .ci/run` installs the Python packages and runs `make check`, as CI does.
