# Test-mode sequencer

The test-mode sequencer `tmseq` (`rtl/tmseq.sv`) is the only logic in the preamplifier. It runs on
the tester's clock TCK and steps the analog block through test mode: AGC_HOLD first, INJ_EN 16
cycles later and TRDY after 16 more. Every flop is cleared asynchronously while RST_N or TEST_EN
is low, and the release of TEST_EN is synchronised by two flops. The sequencer is placed and routed
on sky130_fd_sc_hd by the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform sky130hd), and
the routed design is timed at a slow and a fast corner and checked for routing and antenna
violations.

![Routed sequencer](tmseq_layout.png)

## Running the flow

You run the flow with:

    make tmseq-flow        # build/tmseq_flow
    make tmseq-picture     # doc/tmseq_layout.png, after the flow

Both call `scripts/tmseq_flow.sh`, which takes a work folder and never writes into `$FLOW_HOME`.
The sign-off runs the same script as the command bench `tmseq_flow` of `signoff/preamp.toml`, once,
with no corner of its own, and holds its figures to the rows logic_slack and logic_route. The flow
uses two cores unless you set `NUM_CORES`, and a whole run takes about 80 s.

The script works in four steps, and stops with a non-zero exit as soon as one fails:

1. ORFS runs from synthesis to the filled, routed design (`make finish`) with `flow/tmseq/config.mk`
   and `flow/tmseq/constraint.sdc`. Yosys reads the SystemVerilog through slang. The die is
   60 x 60 um with a 50 x 50 um core. The flow repairs timing at both corners below
   (`CORNERS = slow fast`) with 0.2 ns of setup and hold margin.
2. For each corner in turn, OpenRCX extracts the routed database with the kit's rules for that
   corner (`flow/tmseq/extract.tcl`), and OpenSTA times the final netlist with that SPEF and that
   Liberty alone (`flow/tmseq/timing.tcl`). The timing script stops if `check_setup` finds an
   untimed endpoint.
3. OpenROAD checks every routed net against the antenna rules and counts the cells
   (`flow/tmseq/checks.tcl`).
4. `scripts/flow_figures.py` reads the reports and prints the figures. A missing or unreadable
   report fails the run, and no figure is printed before every report has been read.

The routed GDS and the reports stay under the work folder and are never committed.

## Corners and derate

| Corner | Liberty | Extraction rules |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre |

Both Liberty files lie outside the specification's range of 1.71 to 1.89 V and -40 to 85 C, on the
pessimistic side: the slow one at lower supply and higher temperature, the fast one at higher
supply. Every cell and net delay is derated by 5% (0.95 early, 1.05 late), the clock is
propagated through the built tree, and the clock uncertainty is 0.2 ns for setup and 0.05 ns for
hold.

## Constraints

| Port | Direction | Constraint |
|---|---|---|
| TCK | input | clock, 100 ns period |
| TEST_EN, RST_N | input | asynchronous, 10 ns from the pin to every flop's clear, no removal check |
| AGC_HOLD, INJ_EN | output | 20 fF load, valid 20 ns after the clock edge at TCK |
| TRDY | output | 250 fF load, valid 20 ns after the clock edge at TCK |

Every input is driven by a sky130_fd_sc_hd__buf_4. TEST_EN and RST_N are static tester levels
that change asynchronously to TCK and reach only the flops' clear pins. Their release is given a
bound (`set_max_delay -ignore_clock_latency`) so that it reaches every flop well within one cycle,
and their removal check is cut (`set_false_path -hold`). A late release can only matter at the
first synchroniser flop, which is what the synchroniser is for. Every other flop holds its reset
value until the second synchroniser flop rises, at least one cycle later.

AGC_HOLD and INJ_EN drive the gates of the AGC's hold switch and the injector's enable, a few fF
each, through wiring to the analog block. TRDY goes to the tester through a pad whose core side
carries 181.5 fF to substrate (`scripts/pad_cap.sh`), without its coupling to the pad ring's buses.
The analog block has no clock, so the 20 ns output budget only keeps the outputs well inside a TCK
cycle.

## Results

From `signoff sim signoff/preamp.toml tmseq_flow` on the RTL of this commit (`make tmseq-flow` runs
the same script):

| Figure | Value | Set by |
|---|---|---|
| setup_slow_ns | 9.3137 ns | recovery of TRDY's flop after the release of TEST_EN, against the 10 ns bound |
| hold_slow_ns | 0.8781 ns | count[0] to itself |
| setup_fast_ns | 9.7148 ns | recovery after the release of TEST_EN |
| hold_fast_ns | 0.2399 ns | count[0] to itself |
| wns_ns | 0.2399 ns | least of the four above (row logic_slack, at least 0) |
| drc_violations | 0 | |
| antenna_nets | 0 | |
| violations | 0 | row logic_route, at most 0 |
| cells | 36 | |
| cell_area_um2 | 502.98 um2 | |

The setup figures are set by the bound on the asynchronous inputs. At the slow corner the outputs
have 17.6 ns of slack against their 20 ns budget, and the register paths 95.7 ns. `violations` is
the number of entries in the detailed router's DRC report (`5_route_drc.rpt`, checked against the
final count in the router's log) plus the number of nets that `check_antennas` finds breaking an
antenna rule on the final database. The flow's KLayout DRC and LVS of the GDS are not run, and their
results are not in these figures.

The 36 cells leave out taps and fill. The flow's synthesis gives 27 cells (411.6 um2), nine of them
sky130_fd_sc_hd__dfrtp_1 flops: two for the synchroniser, five for the counter, and the INJ_EN and
TRDY flops. Before placement the flow removes one buffer, and it adds five port buffers, clock-tree
buffers and one hold buffer (sky130_fd_sc_hd__dlygate4sd3_1). Before the hold buffer the flow saw
0.161 ns of hold slack at the second synchroniser flop, less than its 0.2 ns margin.
