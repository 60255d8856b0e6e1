# Calibration logic through the stock flow (azumo_cal)

The calibration logic `rtl/azumo_cal.sv` is placed and routed by the kit's stock
OpenROAD-flow-scripts on platform ihp-sg13g2, with the design's settings in `flow/config.mk`
and its constraints in `flow/constraint.sdc`. `flow/flow.py` runs the flow into a folder of
its own and then times the routed block in two OpenROAD sessions, one with the slow Liberty
view (1.08 V, 125 C) and one with the fast view (1.32 V, -40 C). Both sessions read the kit's
`sg13g2_stdcell` views, the committed SDC, propagated clocks and the flow's own extraction
(`6_final.spef`), with a 5% derate (0.95 early, 1.05 late). The platform's OpenRCX rules
have one corner only, so both views use the same nominal wiring.

```
python3 flow/flow.py /tmp/azumo_cal_flow        # or bench flow under signoff, into $SIGNOFF_DIR/orfs
```

The script prints three figures, which the locked rows flow_route, flow_slack_slow and
flow_slack_fast judge:

| figure | meaning |
|---|---|
| violations | markers in the detailed router's last DRC report plus the antenna violations of the last check_antennas after routing |
| slack_slow_ns | the worse of setup and hold (recovery and removal included) at the slow view |
| slack_fast_ns | the same at the fast view |

It exits non-zero if a step of the flow fails, a report is missing, the two DRC counts of the
router disagree, or a timing session sees no constrained endpoint or warns about the SDC.

## Constraints and settings

The clock is 1 MHz on `clk`. Every other input and every output gets a fifth of the period
as its external delay, inputs are driven by `sg13g2_buf_4` and outputs see 10 fF. `rst_n`
and `en` clear the two reset flip-flops asynchronously, so they are timed as recovery and
removal against those flip-flops. The derate also sits in the SDC, so the flow repairs against
the same margins that the reading afterwards applies.

The flow builds with CORNERS = slow fast and the kit's Liberty files for all steps (the
platform keeps an older copy of them), and repairs hold with a 0.1 ns margin. The clock tree
is built with clusters of 8 sinks at most, because Liberty's fanout limit of 8 binds it too.
Metal1 to Metal5 get tracks on the cells' grid (0.48 um across, 0.42 um up, `flow/tracks.tcl`)
and global routing a layer adjustment of 0.3 (`flow/fastroute.tcl`). Synthesis reads the
SystemVerilog through yosys-slang. The flow runs on 2 threads.

## Results

Run A is `signoff sim signoff/azumo.toml flow --corner tt`, run B is
`python3 flow/flow.py /tmp/flowrun2`, both from a clean output folder. Both give the same
layout and figures.

| quantity | value | run |
|---|---|---|
| cells after synthesis | 313 (45 flip-flops), 4824 um2 | B |
| cells after routing, without fill | 352 (9 clock buffers, 3 dummy clock loads, 23 port buffers, 10 buffers from repair in placement), 5142 um2 | B |
| core | 13281 um2, in a 152.4 um x 152.4 um die with the supply rings | B |
| utilisation | 38.7% | B |
| violations | 0 (routing DRC 0, antenna 0) | A, B |
| slack_slow_ns | 0.292 ns (hold, rst_sync[0] to rst_sync[1]); setup 797.99 ns | A, B |
| slack_fast_ns | 0.123 ns (hold, rst_sync[0] to rst_sync[1]); setup 799.15 ns | A, B |
| wall time | 97 s (A), 109 s (B) | A, B |
| CPU time | 123 s (A, with signoff), 137 s (B) | A, B |

Setup slack is nearly the whole period, so the figures are set by hold, and the closest hold
path is the shift between the two reset flip-flops, which have no logic between them. It
clears the 0.1 ns hold margin without repair, so the flow adds no hold buffers. The detailed
router takes about half of the time (51 s of wall time in run B).

![azumo_cal](azumo_cal_layout.png)
