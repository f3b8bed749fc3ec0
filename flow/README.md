# Hardening the calibration logic

The calibration logic is placed and routed with sg13g2_stdcell by the stock OpenROAD flow of the PDK. `flow/config.mk` and `flow/constraint.sdc` hold the design's settings, and `flow/harden.sh` runs the flow and prints its figures.

## Running

Run this from the project root:

```
make flow
```

The script needs `$FLOW_HOME`, yosys, openroad and klayout. It runs the flow in `build/flow/orfs/` (under signoff, in the run's own folder as the command bench `flow`) and never writes into `$FLOW_HOME`. The flow runs on two cores (`FLOW_CORES` changes that) and took 70 s and 1.4 CPU minutes on this machine. Its log is `flow.log` in the work folder.

## Settings

| Setting | Value |
|---|---|
| Clock | 500 ns (2 MHz), setup uncertainty 1 ns |
| Derate | 0.95 early, 1.05 late, on every delay |
| Corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, repaired together |
| Hold margin | 0.2 ns |
| `cmp` | arrives 0 to 50 ns after the falling clock edge |
| Outputs | required 50 ns after the rising edge, 20 fF load |
| Clock tree | clusters of 8, buffer distance 100 um |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| Global route | layer adjustment 0.3 |
| Fill | `sg13g2_fill_1` and `sg13g2_fill_2` only |

`rstn`, `trim_load` and `trim_code` are false paths. The first two enter two-flop synchronisers, and the code must be static from `trim_load` rising until two clock cycles after it falls.

## Figures

`flow/corner_slack.tcl` runs after the flow's final report and writes the worst path of each group at each corner to `6_corner_slack.rpt`. `flow/figures.py` reads that report, checks its worst slack against the flow's own final metrics, and counts the detailed-route violations in the route step's metrics and again in its DRC report. It fails when a report is missing or a line cannot be read.

| Figure | Meaning | Limit |
|---|---|---|
| `setup_slack_slow_ns`, `setup_slack_fast_ns` | worst setup or recovery slack at each corner | at least 0 |
| `hold_slack_slow_ns`, `hold_slack_fast_ns` | worst hold or removal slack at each corner | at least 0 |
| `route_violations` | detailed-route violations | 0 |

The worst setup path is `cmp` into the trim register, which has the half cycle less its 50 ns budget. The flow's own LVS target (`make lvs`) is not run.
