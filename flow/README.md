# Flow of the calibration logic

`kenthal_cal` goes through the PDK's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) from `config.mk` in this folder. `run_flow.py` runs the flow from synthesis to the finished layout in `build/flow`, times the routed design once at each Liberty corner with the flow's own extraction, and prints the figures that the rows `flow_setup_slack`, `flow_hold_slack` and `flow_route_violations` judge.

```
python3 flow/run_flow.py                                # one thread, as signoff runs it
FLOW_CORES=3 python3 flow/run_flow.py                   # while you work
signoff sim signoff/kenthal.toml flow --corner tt       # the flow bench
```

| Figure | Meaning |
|---|---|
| setup_slack_ns | Worst setup slack at the slow corner (1.08 V, 125 °C), 100 MHz |
| hold_slack_ns | Worst hold slack at the fast corner (1.32 V, −40 °C) |
| route_violations | Violations left after detailed routing |
| synth_cells | Cells of the synthesised netlist, the flow's synthesis buffers included |
| layout_cells | Cells of the finished layout, fill, decap, antenna and tap cells aside |

## Settings

The constraints in `constraint.sdc` clock the logic at 10 ns with 100 ps of uncertainty for setup and 20 ps for hold, and derate every delay by 5% (late 1.05, early 0.95), so the flow repairs against the same derate that the figures carry. The digitizer interface and the outputs get 2 ns of external delay. `rst_n`, `freeze`, `override` and the tester's codes pass through synchronisers or are held while they are read, so they are not timed.

The flow repairs the slow and the fast corner together (`CORNERS = slow fast`). The clock tree uses clusters of 8 sinks, because the Liberty fanout limit of 8 binds it too. Routing tracks follow the cells' 0.48 µm by 0.42 µm grid, and global routing keeps 30% of Metal3 to Metal5 free. Synthesis maps adders with Yosys' own Brent-Kung carry trees in place of the flow's default Kogge-Stone map, which would add about 1,100 cells, and the flow removes the buffers of the synthesis before placement and buffers again where it must. Metal2 keeps half of its tracks for pin access in global routing, which pushes long wires up to Metal3 to Metal5.

## What is left out

The flow's own `make lvs` fails as installed, so the flow stops at the finished layout and no LVS of the logic is run. DRC of the layout is not run either.
