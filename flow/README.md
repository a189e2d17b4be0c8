# Search logic flow

`orpec_trim` is placed and routed by the stock OpenROAD flow (ORFS at $FLOW_HOME, default /opt/orfs/flow) on ihp-sg13g2. `make flow`, or `flow/run.sh` from the project root, runs the whole flow on one core into build/flow and prints three figures from the final reports. The flow bench in `signoff/orpecgamp.toml` runs the same script.

The flow repairs and reports both library corners in one run, slow (1.08 V, 125 C) and fast (1.32 V, -40 C). The clock is 32.768 kHz, and every cell and net delay is derated by 5% (0.95 early, 1.05 late) at both corners. Synthesis reads the SystemVerilog through read_slang.

## Constraints

Every port except clk has a delay of a fifth of the period against the clock. cmp is launched on the falling edge, since the latch decides after the strobe rises. The strobe gates the clock itself, so its output delay is set against the falling edge, and OpenSTA then times both the path from decide and the path from clk through the gate. No path is set false.

| port | delay against |
|---|---|
| rst_n | rising edge (recovery and removal) |
| cmp | falling edge |
| strobe | falling edge |
| run, settle, rst_out, code[4:0], done | rising edge |

## Files

| file | purpose |
|---|---|
| run.sh | runs ORFS with WORK_HOME=build/flow and NUM_CORES=1, then report.py |
| config.mk | design configuration (DESIGN_CONFIG) |
| constraint.sdc | clock, port delays, loads and derate |
| tracks.tcl, fastroute.tcl | routing tracks on the cells' grid and the layer adjustment |
| fill.tcl | filler cells before detailed routing, without decaps |
| corners.tcl | worst setup, hold and strobe paths at each corner after extraction, in 6_corner_slack.rpt |
| report.py | reads the routing log and 6_corner_slack.rpt and prints the figures |

## Results

report.py fails, and prints nothing, when a report, a corner's setup or hold section or its slack line is missing.

| figure | source | value |
|---|---|---|
| route_violations | last count of the detailed router in 5_2_route.log | 0 |
| slack_slow_ns | worst of setup and hold at slow | 0.4554 |
| slack_fast_ns | worst of setup and hold at fast | 0.1859 |

These values come from `make flow` on the routed layout with extracted parasitics, which took about one minute. The worst slack at both corners is a hold path between two registers, and setup slack is in microseconds at this clock.
