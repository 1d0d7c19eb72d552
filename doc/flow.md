# Control logic through the stock flow

## 1 Design

The control logic `logic/cdc_ctrl.sv` is placed and routed by the stock
OpenROAD flow scripts (ORFS in `$FLOW_HOME`) on the ihp-sg13g2 platform with
the kit's sg13g2_stdcell library. `flow/run.sh` calls the flow's own
Makefile with `flow/config.mk`, two cores and `build/flow` as its work
folder, so every log, report and result stays in the project. It starts
from the RTL on every run and ends with the flow's `finish` and `drc`
targets. `make flow` runs it, and `make flow-image` draws the routed layout
with `flow/picture.py`.

The settings that differ from the platform's defaults are listed in the
table below.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog; read_slang is built into Yosys |
| CORNERS | slow fast | the flow repairs both Liberty corners, not one |
| HOLD_SLACK_MARGIN | 0.2 ns | hold is repaired past zero, so that the separate timing sessions keep positive slack |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.60 | a small die with room for hold buffers |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | the Liberty fanout limit of 8 holds on the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | timing is repaired after the tree with the SDC read again and the clock propagated |
| MAKE_TRACKS | `flow/make_tracks.tcl` | Metal1 to Metal5 on the cells' grid, 0.48 µm in x and 0.42 µm in y |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment of 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | the fill placed after routing adds no device |

## 2 Constraints

`flow/cdc_ctrl.sdc` holds every budget once. CLK is constrained at the 2 MHz
stretch rate (500 ns, 50 % duty), and every port budget is an absolute time
from a clock edge, so the 1 MHz clock has more margin on every path. CLK high
is phi1 and CLK low is phi2. The logic's registers change on the falling
edge of CLK, except the capture of DEC on the rising edge.

Port budgets count from CLK at the pin of the block, where the analog clock
generator takes it too, so the latency of the clock tree counts against
them. The ports are constrained as the table below gives.

| Port | Edge | Budget | Reason |
|---|---|---|---|
| CLK | | 500 ns, uncertainty 2.0 ns setup and 0.1 ns hold, 2 ns edges | stretch clock; jitter of the outside source; the edges of the testbenches |
| INT_RST, CR_EN, CH_EN, LIN_EN | launched as CLK falls | output delay 20 ns before CLK rises, 0 ns min | up shifter and the set-up of the retiming latch, which closes as CLK rises; the shifter took 1.6 ns at ss_cold in levelshift_tb |
| DEC | valid 80 ns after CLK falls, read as CLK rises | input delay 80 ns max, 0 ns min from the falling edge | clock generator 10 ns, comparator decision 50 ns, down shifter 20 ns; DEC holds until the next strobe |
| START, MODE64, LIN | valid 150 ns after CLK rises, sampled as CLK falls | input delay 150 ns max, 0 ns min from the rising edge | the microcontroller's output delay, pads and bond wires |
| COUNT[9:0], DONE, OVR | launched as CLK falls, read as CLK rises | output delay 150 ns, 0 ns min | pads, bond wires and the microcontroller's set-up |
| RST_N | asynchronous | 20 ns max delay to the registers and to the gated outputs, no hold check | asserts at any time and is released through the logic's own two-stage synchroniser |

Inputs have 2 ns edges. Outputs to the analog core are loaded with 20 fF
and outputs to the microcontroller with 50 fF.

## 3 Corners and derate

The bench times the routed design once a corner, each in its own OpenSTA
session with only that corner's Liberty. Both corners read the final
netlist (`6_final.v`) and the parasitics of the flow's own extraction
(`6_final.spef`, OpenRCX with the platform's rules), which are nominal RC at
both corners. The SDC sets a derate of 5 % on cells and nets (0.95 early,
1.05 late). The corners are listed in the table below.

| Corner | Liberty | Supply | Temperature |
|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 125 C |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | −40 C |

Each session must annotate every driver that has a net, and check_setup
must find no unconstrained endpoint, loop or clock fault, or the bench
fails. Setup slack includes recovery checks and hold slack includes
removal checks.

## 4 Violations

The figure `violations` is the sum of three counts:

- the detailed router's violations after its last iteration,
- the nets and pins that fail the antenna check after routing,
- the markers of the platform's KLayout deck (`make drc`) on `6_final.gds`.

The deck's whole-chip density and coverage rules (AFil, GFil, LBE.i, M1.j/k
to M5.j/k, M1Fil to M5Fil and TM1.c/d, TM2.c/d) are left out of the count
and printed as `density_markers`. They are met by the fill of the finished
tile, and the block cannot meet them alone.

## 5 Results

The figures below come from `make logic` and `signoff sim signoff/cdc.toml
flow --corner tt` on commit 541114c, on two cores. The bench runs the whole
flow before it times the design. The cell counts are taken from the flow's
own reports of that run (`synth_stat.txt` and the cell type report in
`6_report.log`), and the areas from its floorplan.

| Figure | Value |
|---|---|
| standard cells (fill aside) | 375 |
| flip-flops | 41 |
| buffers added by timing repair | 97 |
| clock buffers and inverters | 9 and 47 |
| cell area | 5,441 µm² |
| core area, die area | 12,523 µm², 22,392 µm² (149.6 µm square) |
| setup slack, slow | 16.59 ns |
| setup slack, fast | 17.36 ns |
| hold slack, slow | 0.63 ns |
| hold slack, fast | 0.20 ns |
| violations (router, antenna, DRC) | 0 (0, 0, 0) |
| density markers | 15 |
| flow wall time | 102 s |
| flow CPU time | 126 s |

The worst setup path at both corners is the 20 ns bound from RST_N to
COUNT. The worst hold path is a step of the ones counter (ones[3] to ones[4])
at the fast corner. check_setup found no unconstrained endpoint in either
session, so LIN and LIN_EN are covered by the budgets of section 2. Of the
41 flip-flops, one (mode_lin) holds the LIN captured with START, against 40
flip-flops at commit caee501.

In a session of the same kind run by hand on the build of commit caee501,
before LIN was added, with RST_N made a false path, the least clocked setup
slack was 96.3 ns (slow) and 97.3 ns (fast), from START to the ones counter.
That session was not repeated for this run.

## 6 Layout

The routed block is shown below with its routing layers only. The image is
drawn by `make flow-image` from `6_final.gds` of the run in section 5, at
commit 541114c.

![Routed cdc_ctrl](flow_layout.png)
