# Control logic layout

mdll_ctrl is laid out by the stock OpenROAD flow on its asap7 platform, used where it is
installed ($FLOW_HOME). The project keeps only the design's configuration, its constraints and
one script. The script runs the flow to the final report, reads the router's violations and the
worst slack at the kit's slow and fast libraries, and then runs the routed netlist through the
logic's reset test and self-checking bench in Icarus.

![routed mdll_ctrl](layout.png)

## Running the flow

You run the flow with `make flow` (or `.venv/bin/python flow/run.py`). It works in build/flow,
or in $SIGNOFF_DIR when signoff runs it as the `flow` bench, and keeps the flow's own folders
under orfs/ there. FLOW_CORES sets the flow's threads (2 unless set). The script prints its
figures as `name = value` lines and exits non-zero when the flow or a simulation fails or a report
can't be read. `make layout` then draws doc/layout.png from the last run with flow/layout_png.py.

| file | contents |
|---|---|
| flow/config.mk | design, libraries, floorplan and repair settings for the stock flow |
| flow/mdll_ctrl.sdc | constraints, in ps and fF as the kit's libraries are |
| flow/corner_report.tcl | worst slack of each path group at each library, run at the end of the final report |
| flow/run.py | runs the flow, reads its reports and simulates the routed netlist |
| flow/layout_png.py | generates doc/layout.png from the routed GDS |

## Libraries and repair

Synthesis maps to the slow library (CORNER = WC). Placement, tree and routing repair, and the
final report, time the slow and fast libraries together (CORNERS = slow fast, from
WC_NLDM_LIB_FILES and BC_NLDM_LIB_FILES). The SDC sets a 5 % derate, early and late, so every
report of the flow carries it. Hold is repaired with a 20 ps margin.

Adders are left to ABC (ADDER_MAP_FILE is empty). The kit's half and full adders time their SN
output from CON, and hold repair after the tree stopped on such a cell with ODB-1200.

## Floorplan

| setting | value |
|---|---|
| core utilisation | 40 % |
| aspect ratio | 1 |
| core margin | 2 µm |
| placement density | 0.60 |
| die | 34.6 µm × 34.6 µm |
| cell area after routing | 406 µm² (44 %) |

## Constraints

The block is clocked by clk, which is REFD after the core's clock buffer, at 3200 ps. Every
analog input is launched by the REF edge that also makes clk, so its delay counts from clk. The
prescaler's upper count runs in its own domain on CARRY. Each input is driven by a kit BUFx2 and
each output carries 4 fF. Where no bench gives a delay, the delay is a stated share of the
period.

| ports | clock | max delay | min delay | reason |
|---|---|---|---|---|
| EARLY, SLIP | clk | 800 ps (25 %) | −100 ps | samplers clocked by REFP and REFD, which can lead clk by the REFD path and buffer (taken as 100 ps), and a decision near the split resolves slowly |
| DIV | clk | 800 ps | −100 ps | follows the replaced ring edge, held on REFD by the loop (not used by the logic) |
| Q[3:0] | clk | 1600 ps (50 %) | 0 | still for three REF cycles before it is read |
| addr, wdata, we, rst_n | clk | 1280 ps (40 %) | 0 | host flip-flops on the same REF clock, taken at the clk port |
| rdata, LOCKED, LOL, CAL_FAIL | clk | 1280 ps (40 %) | 0 | sampled by the host on the next edge |
| codes and modes to the analog blocks | clk | 800 ps (25 %) | 0 | selgen samples INJ_EN, SKIP and FORCE with the mod pulse, up to two ring cycles at 2.5 GHz before the next REF edge |
| CARRY | own clock, 1422 ps | | | 16 ring cycles at 11.25 GHz, the divider bench's highest rate |

Two crossings keep a bound instead of a clock relation. The Gray count from the CARRY domain must
reach its synchroniser within one CARRY period (set_max_delay -ignore_clock_latency, no hold
check). The reset must reach the CARRY domain within one CARRY period of its arrival at the
port, since the prescaler is stopped while rst_n is low. Both clocks carry 20 ps of uncertainty.

## Results

The figures below come from the routed layout, with parasitics extracted by OpenRCX in the
flow's final report. They are from the `flow` bench of `signoff sim signoff/mdll.toml flow`
on commit 61ca7ec, with FLOW_CORES = 3.

| figure | value | limit |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow_ns | 0.0599 | ≥ 0 |
| hold_slack_slow_ns | 0.0640 | ≥ 0 |
| setup_slack_fast_ns | 0.3650 | ≥ 0 |
| hold_slack_fast_ns | 0.0187 | ≥ 0 |
| netlist_unknown_outputs | 0 | 0 |
| netlist_failures | 0 | 0 |

The worst setup path at the slow library is the register read, from addr through the read
multiplexer to rdata[2], which has 40 % of the period at each end. The worst hold path at the
fast library ends at trim_bit[0], with 18.7 ps, just under the 20 ps repair margin. The CARRY
domain and both bounded crossings keep more than 0.8 ns of setup slack at both libraries.

The flow took 1261 s of wall time (21 minutes, 780 s of it in detailed routing) and the whole
script 1988 s of CPU. With the machine loaded by other runs and two threads, the same flow took
4130 s, so the bench allows 90 minutes.

## Routed netlist in Icarus

The routed netlist (6_final.v) is simulated with the platform's cell models
($FLOW_HOME/platforms/asap7/verilog/stdcell, zero delay). The script adds one wire that reads
the sequencer state from its flip-flops, because the self-checking bench reads dut.state; nothing
of the logic changes. The reset test reports 0 unknown output bits and all 12 cases of the
self-checking bench pass, the same as the RTL in the logic bench.

## Layout fault

The fault flow_hold_margin_sign (tests/faults/flow_hold_margin_sign.patch) types the flow's hold
margin as −20 ps instead of 20 ps. Repair then stops with hold paths up to 20 ps short. In a
copy of the files of commit 24138fe with the patch applied, flow/run.py printed
hold_slack_fast_ns = −0.01326 and hold_slack_slow_ns = −0.00283 (layout, extracted), so the rows
flow_hold_fast and flow_hold_slow both fail, while routing stayed clean and setup slack stayed
positive (0.149 ns slow, 0.410 ns fast). The fault names flow_hold_fast. That run took 4130 s of
wall time on a machine loaded by other runs, and 2016 s of CPU.
