# wake_seq flow

The wake-up sequencer (rtl/wake_seq.sv) is placed and routed with the stock OpenROAD-flow-scripts in $FLOW_HOME on the ihp-sg13g2 platform with sg13g2_stdcell. `make flow` runs flow/seq_flow.py, which works in $SIGNOFF_DIR when signoff runs it as the seq_flow bench and in build/flow otherwise. Nothing is written into the flow's own folder, because the script passes WORK_HOME and runs make from the run folder. Yosys reads the SystemVerilog directly through read_slang (SYNTH_HDL_FRONTEND = slang), so no converted Verilog is kept.

After routing, the script times the final database once per corner, with only that corner's Liberty loaded and the flow's own SPEF, and prints six figures:

| figure | source |
|---|---|
| route_violations | the detailed router's last violation count in 5_2_route.log |
| derate_pct | the smaller of the early and late derates, from the SDC that OpenSTA writes back |
| setup_slack_slow_ns, hold_slack_slow_ns | worst slack with sg13g2_stdcell_slow_1p08V_125C.lib |
| setup_slack_fast_ns, hold_slack_fast_ns | worst slack with sg13g2_stdcell_fast_1p32V_m40C.lib |

If a report is missing or a figure cannot be read, the script stops with an error and a non-zero exit, and prints no figures. The timing reports of each corner are left in sta/ of the run folder.

## Constraints

The clock is the 40 MHz reference (25 ns) with 0.2 ns setup and 0.05 ns hold uncertainty. Cell and net delays are derated by 5% (0.95 early, 1.05 late). Inputs are driven by sg13g2_buf_4 and outputs see 10 fF. PD is asynchronous and its release is synchronised inside the block, so it has no input delay. Instead it gets a 5 ns bound to the reset pins and no hold check. The worst setup slack at both corners is on this bound, because every clocked path has most of the 25 ns. FAST and READY get 5 ns of output delay.

## Flow settings

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs only one corner otherwise |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with some room, because a one-corner timing run differs a little from the flow's own |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, post_cts.tcl | the SDC is read again with the propagated clock before timing repair |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 applies to the clock tree too |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | goes with the tracks above on IHP |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| DIE_AREA, CORE_AREA | 120 um square, core about 85 um by 83 um | the platform's power ring and TopMetal straps do not fit an 80 um die (PDN-0185) |
| NUM_CORES | 1 | one thread for every tool |

Note that post_cts.tcl reads the SDC through SEQ_SDC_FILE, because the flow has unset SDC_FILE by the time of clock tree synthesis.
