# altcolsd logic flow

The two logic blocks through the stock OpenROAD-flow-scripts (platform sky130hd, sky130_fd_sc_hd): col_logic,
one a column, in a die one column wide, and coef_gen, one a chip at the array's edge. Reasons for single lines
sit beside them in flow/.

## What runs

`make flow` (flow/Makefile) takes each block from its RTL (rtl/col_logic.sv, rtl/coef_gen.sv; Yosys with the
slang front end, SYNTH_ARGS = -noabc) to the routed, extracted layout in build/flow/BLOCK/ (the flow's own
results/, reports/ and logs/ folders, its log flow.log and its CPU time cpu_time.txt), one block after the
other on NUM_CORES = 3. Nothing outside the repository and the installed tools is read; build/ is made from
scratch. `make flow-figures` then loads each routed block (6_final.odb with its OpenRCX extraction
6_final.spef) in OpenROAD one corner at a time with the block's SDC, derate included (flow/figures.tcl), and
flow/figures.py reads the figures from those reports and from the detailed router's last DRC report:

| figure | what it is |
|---|---|
| setup_slack_ns, hold_slack_ns | OpenSTA's worst slack, the worst over both blocks and three corners |
| route_violations | detailed-route DRC markers (5_route_drc.rpt) plus antenna nets (check_antennas), both blocks |
| col_logic_area_um2, col_logic_width_um, coef_gen_area_um2 | die area and width |
| *_cell_area_um2 | standard-cell area (report_design_area) |

A missing report, a missing or repeated line, a report cut short, or any line from check_setup (unclocked
registers, unconstrained endpoints, loops) fails the command. tests/test_flow_figures.py (run by `make test`) holds
reports with known answers, the worst in either order, missing, garbled and cut reports.

Flow settings (flow/common.mk): CORNERS = slow fast, repaired at both; HOLD_SLACK_MARGIN = 0.1 ns;
SKIP_CTS_REPAIR_TIMING = 1 with flow/post_cts.tcl, which reads the SDC again once the tree is built (so the
port budgets count from the tree's mean arrival), repairs timing and legalises.

Corners (Liberty in the kit's sky130_fd_sc_hd lib folder; none is at 1.62 V or 105 C):

| corner | Liberty | why |
|---|---|---|
| slow | ss_n40C_1v60 | 1.60 V is the nearest below 1.62 V; at that supply the cells are slower cold than hot (temperature inversion): a first routed col_logic, repaired at ss_100C_1v60, read 1.139 ns of setup slack with it against 1.632 ns with ss_100C_1v60 |
| slow_hot | ss_100C_1v60 | timed by the figures only: 100 C is the hottest view, 5 C short of 105 C |
| fast | ff_n40C_1v95 | the fastest cells, least hold slack: on that same layout ff_100C_1v95 read 0.133 ns and ff_n40C_1v76 0.160 ns of hold slack against 0.120 ns |

## Constraints (flow/col_logic.sdc, flow/coef_gen.sdc)

CLK: 100 ns, 50% duty, 1 ns edges at the pin, 0.1 ns uncertainty for the chip clock's jitter. A 5% derate,
`set_timing_derate -early 0.95 -late 1.05`, on cells and wires at every corner. Port delays count from the
mean CLK arrival at the block's own registers (`at_mean_arrival` of the sign-off command's sdc.tcl), so that
the array's budget is between registers.

The array assumed: 1000 columns at 20 um, a 20 mm row fed from coef_gen and the row sequencer at one end.

| budget | figure | reason |
|---|---|---|
| coef_gen clock-to-out | 5 ns | held by coef_gen's output delays |
| array wire and repeaters | 15 ns max, 0 min | 20 mm, a repeater a mm at about 0.5 ns each at ss, times 1.5; the nearest column sits beside coef_gen |
| array skew | +/-10 ns | CLK at a far column against CLK at coef_gen: the 20 mm CLK spine's own delay, of either sign (fed from either end) |
| a column's own COEF path | 20 ns | what is left of the 50 ns half period |

- col_logic: COEF, FIRST and LAST launched on CLK rise, captured on CLK fall (second review, case 2): input
  delay max 5 + 15 + 10 = 30 ns, min -10 ns. BIT: max 9 ns (valid from CLK rise + 8 ns, a little over), min 0
  (it holds to the next CLK rise). ROW: from a register on CLK fall, max 30 ns, min -10 ns after CLK fall (see
  below). RST_INT: settled by CLK rise + 5 ns (output delay 95 ns; the phasegen moves its phi1 DAC gate no
  sooner than phi1 + 9 ns). WORD, READY: launched on CLK fall, read on the next CLK rise over the same kind of
  spine: output delay max 30 ns, min -10 ns.
- coef_gen: COEF, FIRST and LAST captured in a column on CLK fall: output delay max 15 + 10 + 20 = 45 ns
  against CLK fall (out within 5 ns of CLK rise), min -10 ns. ROW as in col_logic.
- PD, asynchronous in both: `set_max_delay 20 -ignore_clock_latency` from the pin (every register cleared
  within 20 ns) and no hold check; its release is synchronised in pd_sync.
- Loads and drivers: data inputs driven by sky130_fd_sc_hd__buf_4; outputs 10 fF (col_logic), 50 fF
  (coef_gen, the spine's first repeater).

ROW's launch edge is not in the architecture. Every column and coef_gen sample ROW on CLK rise, so ROW,
distributed like COEF over a row of columns whose CLK differs by up to 10 ns, must come from a register on
CLK fall; launched on CLK rise it would be the hold race of second review case 2 again.

## Floorplans

| block | die | core utilisation | cells (no fill) | of which registers |
|---|---|---|---|---|
| col_logic | 20 x 280 um | 61% | 332 (51 taps, 48 repair buffers, 8 clock cells, 1 antenna diode) | 42 |
| coef_gen | 60.4 x 60.4 um | 50% (CORE_UTILIZATION 40 at floorplan) | 196 (44 taps, 17 repair buffers, 4 clock buffers) | 23 |

col_logic: 20 um wide (the column pitch), core 18.16 um wide (two sites of margin each side), a row of margin
at top and bottom for the pins. Columns abut left and right, so pins sit on the top edge (CLK, PD, ROW, COEF,
FIRST, LAST, from the array's shared lines) and the bottom edge (BIT in; RST_INT, WORD, READY out)
(flow/col_logic_io.tcl). Power (flow/pdn_column.tcl): the platform's grid (met1 rails, met4 stripes, met5
straps that are the pins) with one VSS and one VDD met4 stripe, 1.6 um wide at x = 4.3 and 14.3 um, in place
of the platform's 27.14 um pitch at 13.57 um, which stops the flow in a 20 um die (PDN-0185); the met5 straps
run out to the die's left and right sides, so abutted columns join on them. A 20 x 240 um die closes too (run
below) but its detailed route takes half as long again.

## Figures

`signoff sim signoff/altcolsd.toml flow --corner tt --out build/runs/flow/sim -j 1` (from an empty build/flow;
the corner is nominal, the bench has no analog corner), routed layout with OpenRCX parasitics:

```
setup_slack_ns = 1.842          col_logic, slow: RST_INT against its CLK rise + 5 ns
hold_slack_ns = 0.1033          col_logic, fast: register to register
route_violations = 0
col_logic_area_um2 = 5600       20 x 280 um
col_logic_width_um = 20
col_logic_cell_area_um2 = 2993
coef_gen_area_um2 = 3654
coef_gen_width_um = 60.45
coef_gen_cell_area_um2 = 1574
```

Worst slack by block and corner, ns (the reports build/flow/BLOCK/sta_CORNER.rpt of the same run):

| block | corner | setup | hold |
|---|---|---|---|
| col_logic | slow | 1.842 | 0.583 |
| col_logic | slow_hot | 2.109 | 0.566 |
| col_logic | fast | 4.007 | 0.103 |
| coef_gen | slow | 3.391 | 0.594 |
| coef_gen | slow_hot | 3.382 | 0.579 |
| coef_gen | fast | 4.581 | 0.108 |

Worst slack at the ports, slow corner (ns; setup, hold): col_logic COEF/FIRST/LAST 13.79, 40.16; BIT 34.50,
50.76; ROW 17.80, 41.39; PD (max delay) 18.27; RST_INT 1.84, 1.23; WORD/READY 17.76, 41.30. coef_gen
COEF/FIRST/LAST 3.39, 41.06 (its clock-to-out is 1.6 ns of its 5 ns); ROW 17.10, 40.82. At the fast corner
the port hold slacks are 39.8 ns or more. (OpenROAD on the same routed layouts, one corner loaded, by hand.)

Time, from an empty build/flow on 3 cores (the two blocks one after the other), with other jobs on the
machine: 9 to 11 CPU-minutes, 6 to 7 minutes elapsed.

| run | CPU | elapsed |
|---|---|---|
| `/usr/bin/time make -s flow-figures`, first cut (met5 straps inside the core) | 537 s | 356 s |
| the same from a clean clone, with only PATH, FLOW_HOME, PDK_ROOT and an empty HOME set | 601 s | 379 s |
| `/usr/bin/time signoff sim ... flow` (the figures above; machine load about 7 of 8 cores) | 680 s | 433 s |

In the last run col_logic took 424 CPU-s and coef_gen 244 CPU-s (build/flow/BLOCK/cpu_time.txt). Pin
access, which the stock flow runs in both global and detailed routing, takes more than half (in the first
run col_logic 95 + 99 CPU-s, coef_gen 52 + 53 CPU-s; setting its via-in-pin layers changed nothing). The 20 x 240 um col_logic took 530 CPU-s (build/runs/flow/h240: setup 1.928, hold 0.119 ns,
no violation).
