# majolica-gauge

majolica-gauge is a switched-capacitor charge-balancing capacitance-to-digital
converter for a capacitive pressure die, built in IHP SG13G2 from sg13_hv MOS,
cap_cmim capacitors and sg13g2_stdcell logic. A charge amplifier moves the
sensor charge C(x) Vr onto a hold capacitor every clock cycle, and an
integrator takes that charge less the offset charge Cc Vr, so only
dC = C(x) - Cc accumulates. Each comparator decision of 1 removes Cr Vr, and
after N cycles the count is m = round(N dC / Cr). Vr is 1.0 V and Cr is 2.4 pF.
In LIN mode a decision of 1 applies a reference that follows the sensor in
place of Cr, so the count is the pressure itself, m = 1.2 N x, after a
two-point calibration.
The converter runs from VDDA = 2.7 to 3.6 V and -40 to 125 C with a 1 MHz
clock, and N is 64 or 1024. The 64-cycle count also holds with a 2 MHz clock
at every corner, because the charge amplifier A1 is a class-AB stage.

## 1  Block diagram

The figure below shows the signal path. Every block is one SPICE subcircuit
in `circuit/`, and the control logic is `logic/cdc_ctrl.sv`.

```
             VREF                   CR_EN, CH_EN, LIN_EN, INT_RST (retimed)
              |                                      |
 EXC <--[EXC switches]  CHa       T     +------------v-----------------+
              |        +-||--+----o-----| integrator: A2, Ci, Cc+trim, |--AOUT--+
 sensor C(x)  |        |     |          | Cr, Ch, Calpha+trim, T and   |        |
              |        +-||--+----o-----| TB switches, plate switches  |        |
              |        CHb   |    TB    +------------------------------+        |
              |    +---+ Cf  |                           ^ D                    |
 SNS ---------+----| A1 |----+ OUT1                      |                      |
                   +----+  (sample_hold)         +-------+-------+   INP  <-----+
 CLK -->[levelshift_up]-->[clockgen]--> phases   | comparator    |   INN = VREF
 TRIM[5:0], TRIMA[5:0] -->[levelshift_static]    +-------+-------+
                                                         | D
 bias (beta multiplier), gaterail (VREF + Vgs)           v
                                                 [levelshift_down] --> DEC
 cdc_ctrl (SystemVerilog, VDDD): RST_N, START, MODE64, LIN, DEC --> COUNT, DONE,
                                 OVR, INT_RST, CR_EN, CH_EN, LIN_EN
```

The integrator is drawn as one leaf cell by `layout/integrator.py` (`make
layout` writes `build/gds/integrator.gds`). It holds A2 with an
interdigitated input pair, the T, TB, reset and bottom-plate switches with
their gate drivers and the LIN gating, and an 8 by 8 array of 400 fF units
in which Cr, Cc, Cα and Ci share one centroid inside a ring of dummy units,
with Ch and the 126 trim units of Cc and Cα beside it. The cell measures
332.6 by 389.0 µm. A2's output (OUT) and the Ci bottom plates with the reset
switch (CIO) are separate pins, joined in cdc_top, and the sample/hold cell
likewise brings out A1's output and its feedback plates (CFO), so that the
loop benches can break each amplifier's loop. `signoff/integrator.toml`
checks the cell by DRC, LVS and extraction and holds A2's phase margin on
the extracted cell. The figure below shows the layout.

![Integrator layout](doc/integrator_layout.png)

## 2  Results

`bash .ci/run` in a fresh clone of commit b7cf7d3, beside a read-only copy of
shared/, with an empty HOME and CI=true (run R8 of the datasheet), took 3771 s
of wall time and 467 core-minutes on 8 cores, over the hour of the plan
(listed in signoff/pending). Both configurations ended in SIGNOFF PASS:
signoff/cdc.toml met all 25 rows and caught all 4 planted faults, the LIN
fault (CHa drawn with 1 unit) by lin_pressure at 5.39 to 8.99 % FS.
The figures of R8 equal those of R6 (commit 3486418, the same circuits,
3965 s and 516 core-minutes, where the LIN fault of that commit gave no
value and the faults check failed). The datasheet (doc/datasheet.md) gives
the figures with their conditions and curves.

The Source column says what each figure comes from. Extracted means that the
deck simulated the drawn integrator, extracted by Magic with each device's
fingers merged, with every other block as its schematic netlist. Model means
the real-number model, whose parameters came from block benches on that
extracted integrator at the same corner. The table below is of R8.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Source |
|---|---|---|---|---|---|---|---|
| count64_tt, 64-cycle count against 64 dC/Cr at x = 0, 0.5, 0.75, typical | at most 1 | 0.584 | counts | tt | 0.0452 | 0.584 | extracted |
| count64, the same at every corner | at most 1 | 0.7283 | counts | ff_cold | 0.0452 | 0.7283 | extracted |
| count64_2mhz, the same with a 2 MHz clock (stretch) | at most 1 | 0.7283 | counts | ff_cold | 0.0452 | 0.7283 | extracted, met |
| pm_sh, charge-amplifier OTA phase margin, real load | at least 55 | 70.77 | deg | ff_cold | 70.77 | 92.63 | schematic |
| pm_int, integrator OTA phase margin, real load | at least 55 | 65.45 | deg | ff_cold | 65.45 | 106.30 | extracted |
| startup, bias start-up after a supply ramp | at most 20 | 0 | us | every corner | 0 | 0 | schematic |
| steps, step difference over the Cr step, 20 mismatch samples | 0.8955 to 0.9045 | 0.89910 | | tt sample 10 | 0.89910 | 0.89987 | extracted, signal path |
| idd, VDDA current during conversion, 3.3 V, 27 C | at most 350 | 327.35 | uA | tt | 327.35 | 327.35 | extracted |
| inl, count INL of 1024 | at most 2 | 0.5593 | counts | tt | 0.4900 | 0.5593 | model |
| pressure, linearized pressure error with quantization | at most 1.5 | 0.1655 | %FS | tt | 0.1655 | 0.1655 | model |
| zero_drift, zero count drift of 1024, 2.7 to 3.6 V, -40 to 125 C | at most 2 | 1.9862 | counts | ff_cold | 1.5358 | 1.9862 | model |
| agree, model against transistors, 64-cycle count | at most 1 | 0 | counts | every corner | 0 | 0 | model and extracted |
| agree_residue, the same on the fractional count (project row) | at most 2 | 0.1482 | counts of 1024 | ss_cold | 0.0753 | 0.1482 | model and extracted |
| count64_lin, 64-cycle LIN count at x = 0.75 against the balance with Ch (project row) | at most 1 | 0.0422 | counts | tt | 0.0422 | 0.0422 | extracted |
| lin_agree, model against transistors, that LIN count (project row) | at most 1 | 0 | counts | tt | 0 | 0 | model and extracted |
| lin_pressure, LIN pressure error after two-point calibration (project row) | at most 1.5 | 0.1540 | %FS | ff_cold | 0.0738 | 0.1540 | model |
| pressure_cal, linear-mode pressure error after two-point calibration (project row) | at most 1.5 | 0.2005 | %FS | ss_cold | 0.1484 | 0.2005 | model |
| adaptive_loop, peak return ratio of A1's adaptive tail (project row) | at most 0.8 | 0.4800 | | ss_cold | 0.3788 | 0.4800 | schematic |
| logic_failures, self-checking bench of the control logic (254 checks) | at most 0 | 0 | | no corner | 0 | 0 | logic bench, Icarus |
| logic_unknown, outputs unknown after reset | at most 0 | 0 | | no corner | 0 | 0 | logic bench, Icarus |
| flow_violations, routing, antenna and DRC violations of the logic | at most 0 | 0 | | slow and fast | 0 | 0 | routed logic |
| flow_setup, worst setup slack, 5 % derate, 2 MHz clock | at least 0 | 16.591 | ns | slow | 16.591 | 17.364 | routed logic |
| flow_hold, worst hold slack, 5 % derate | at least 0 | 0.20415 | ns | fast | 0.20415 | 0.63193 | routed logic |
| overrange_flag, OVR after a conversion at x = 0.85 | at least 1 | 1 | bit | tt | 1 | 1 | extracted |
| overrange_count, COUNT after a conversion at x = 0.85 | 64 | 64 | counts | tt | 64 | 64 | extracted |
| overrange_after, count at x = 0.5 after over range | at most 1 | 0.584 | counts | tt | 0.584 | 0.584 | extracted |

The faults check caught the four planted faults of signoff/cdc.toml: A1's
long output cascode on pm_sh (49.1 deg at ff_cold), CH with 11 units on
pressure (2.94 %FS), CHa with 1 unit on lin_pressure (5.39 to 8.99 %FS, the
Calpha trim saturated at code 63 at ff_cold) and MODE64 read live on
logic_failures (3). The drawn integrator's own configuration held the row
below on the extracted cell in the same run, with zero DRC errors and an LVS
match, and caught its planted fault, the missing via of the capacitor array,
at LVS.

| Row | Limit | Worst | Unit | Where | Source |
|---|---|---|---|---|---|
| pm_int_drawn, integrator OTA phase margin, drawn core extracted | at least 55 | 65.45 | deg | ff_cold | extracted |

conv64 gave the counts and fractional counts below in R8, with the model's
beside them at 1 MHz. The fractional count is m − d[N] + 0.5 + v[N] Ci/(Cr Vr),
from the residue on the integrator after the last counted strobe. The model
is not run at 2 MHz.

| Corner | Clock | Counts | Errors (counts) | Fractional counts | Model counts | Model fractional counts |
|---|---|---|---|---|---|---|
| tt | 1 MHz | 0, 19, 58 | 0.40, 0.58, 0.05 | 0.098, 19.285, 57.655 | 0, 19, 58 | 0.094, 19.280, 57.649 |
| ss_hot | 1 MHz | 0, 17, 52 | 0.17, 0.63, 0.55 | −0.116, 17.338, 52.245 | 0, 17, 52 | −0.119, 17.335, 52.241 |
| ss_cold | 1 MHz | 0, 17, 52 | 0.17, 0.63, 0.55 | −0.036, 17.428, 52.355 | 0, 17, 52 | −0.042, 17.421, 52.346 |
| ff_cold | 1 MHz | 0, 21, 64 | 0.44, 0.73, 0.31 | 0.155, 21.449, 64.036 | 0, 21, 64 | 0.148, 21.440, 64.026 |
| tt | 2 MHz | 0, 19, 58 | 0.40, 0.58, 0.05 | 0.115, 19.326, 57.688 | | |
| ss_hot | 2 MHz | 0, 17, 52 | 0.17, 0.63, 0.55 | −0.087, 17.431, 52.298 | | |
| ss_cold | 2 MHz | 0, 18, 52 | 0.17, 0.37, 0.55 | 0.032, 17.821, 52.287 | | |
| ff_cold | 2 MHz | 0, 21, 64 | 0.44, 0.73, 0.31 | 0.171, 21.474, 64.059 | | |

The model command printed the figures below in R8. The trim code is chosen
from the total zero charge at 27 C and 3.3 V, and each mismatch sample of
A2's offset is trimmed from its own zero charge (doc/model.md). The pressure
row is judged at tt only. At ss and ff the linearization's fixed 1.2 meets a
Cr of 1.1 and 0.9 times its typical value, which sets the figures there; the
two-point calibration (pressure_cal) and LIN remove it.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trim_code | 35 | 19 | 19 | 55 |
| zero_count (m0) | 6 | 3 | 3 | 6 |
| least zero count over supply, temperature and samples | 3 | 2 | 3 | 2 |
| zero_drift_counts | 1.742 | 1.540 | 1.536 | 1.986 |
| inl_counts | 0.559 | 0.528 | 0.528 | 0.490 |
| ovr_x | 0.7683 | 0.7853 | 0.7850 | 0.7490 |
| pressure_error_pct (fixed gain 1.2) | 0.165 | 3.255 | 3.100 | 3.598 |
| pressure_cal_pct (two points) | 0.159 | 0.169 | 0.201 | 0.148 |
| lin_trima_code | 25 | 16 | 16 | 35 |
| lin_pressure_pct | 0.097 | 0.134 | 0.074 | 0.154 |

R1 (commit 1306211, 3433 s and 443 core-minutes, before the LIN mode) is
listed in the datasheet's runs; its tables are in the history of this file.

## 3  Ports

The IP has the following ports. Digital pins are at VDDD levels.

| Port | Direction | Description |
|---|---|---|
| VDDA, VSS | supply | 2.7 to 3.6 V analog supply, common ground |
| VDDD | supply | 1.08 to 1.32 V logic supply |
| RST_N | input | asynchronous reset, released on CLK |
| VREF | input | 1.0 V reference and analog ground, decoupled on chip |
| EXC | output | sensor drive, VSS in phi2 and VREF in phi1 |
| SNS | input | sensor sense plate, A1's inverting input |
| CLK | input | 1 MHz clock (2 MHz met by the 64-cycle count), high is phi1 (integrate), low is phi2 (sample, compare) |
| START | input | starts a conversion on a falling edge of CLK, obeyed only when idle |
| MODE64 | input | 1 selects 64 cycles, 0 selects 1024, captured with START |
| LIN | input | 1 selects the linear pressure code (LIN mode), captured with START |
| TRIM[5:0] | input | Cc trim, 10 fF a step |
| TRIMA[5:0] | input | Cα trim of the LIN reference, 10 fF a step on top of 0.8 pF |
| COUNT[9:0] | output | result, held until the next conversion ends |
| DONE | output | high from the end of a conversion to the next accepted START |
| OVR | output | every counted decision was 1; COUNT then reads N, or 1023 for N = 1024 |

## 4  Getting started

On a fresh machine the first command below installs what the project uses
and runs one 64-cycle conversion at x = 0.5 at the typical corner, which
prints its count and its error against 64 dC/Cr. The second runs the tests of
the Python code.

```
bash .ci/setup && make conversion
bash .ci/setup && make test
```

The conversion takes 10 to 11 minutes of one core (section 5). `make conv64`
runs the conv64 command at tt, which runs its three conversions side by side
at 1 MHz and another three at 2 MHz, six ngspice processes in all, and `make
overrange` runs the over-range bench at each of the four corners in turn.
`make extract` writes Magic's extraction of the integrator and the netlist
with each device's parallel fingers merged into one instance, which the
converter benches simulate. `make steps` runs the 20 samples of the steps row on the
signal path, and `make blocks CORNER=tt` prints the block figures that the
model takes (doc/blocks.md). `make model` runs the model command at each of
the four corners in turn (doc/model.md). `make logic-bench` runs the
self-checking testbench of the control logic around the model in Icarus
(doc/logic_bench.md), and `make flow` takes the control logic through the
stock OpenROAD flow into `build/flow` (doc/flow.md). `make datasheet-runs`,
`make datasheet-data` and `make plots` record the runs and draw the curves
of the datasheet (doc/datasheet.md).

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with
numpy, pytest and matplotlib, the OpenROAD flow scripts under `$FLOW_HOME`
with Yosys and KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off
command `signoff`. `signoff run signoff/cdc.toml` judges every row of the
specification, and only a run whose last line is SIGNOFF PASS is signed off.
Rows not met yet are listed with their reasons in `signoff/pending`.

## 5  Simulation time

Every converter bench simulates the whole converter with the control logic
in d_cosim, from a 1 us supply ramp, after which the clock starts, and a
reset of at least 5 us, and only the cycles its figure needs. The integrator
is simulated from `build/extracted/integrator_merged.spice`, Magic's
extraction with each device's parallel fingers merged into one instance (88
MOS instances in place of 165, with every capacitor kept), which signoff
accepts through the cell's `extracted` key after matching it to the
schematic. The steps row and the model's block benches run on the signal
path alone (bias, gate rail, clock generator, sample/hold, integrator and
comparator, with no logic), which costs about 35 s of CPU for the three
integrations of a steps sample.

Each clock edge of a converter bench sets off a cascade of transitions in
the level shifter, the clock generator, the switch drivers and the
comparator, which takes about 300 time points at trtol 1, and the time step
is held to 5 ns between edges. Any larger truncation tolerance stopped with
a timestep too small (design note "Top level: timestep too small after a
failed Newton step"), on the signal path too, so every bench keeps trtol 1.

The table below gives the plan for the runs of signoff/cdc.toml, with the
cost of each run taken from single runs at tt (design note "CI schedule" and
the steps and model notes), and where the LIN mode's additions were paid
for. CI itself measures only the total, in which every run of the
configuration starts at once (`-j 64`) and conv64 runs at nice 10.

| Row or check | Runs | Cost a run | Planned core-minutes |
|---|---|---|---|
| conv64 at 1 MHz (count64_tt, count64, agree, agree_residue) | 4 | 3 conversions side by side and the block benches (about 2.5 core-minutes) | about 140 |
| conv64 at 2 MHz (count64_2mhz) | 4 | 3 conversions side by side, about 15 % fewer time points than before, because the clock rests during power-up | about 105, 20 less than before |
| conv64 in LIN (count64_lin, lin_agree), added | 1 | 1 conversion and the block benches | about 16 |
| overrange | 1 | 2 conversions in series | about 22 |
| steps on the signal path | 20 samples | about 35 s | about 12 |
| supply over ten cycles | 1 | 184 s | 3 |
| model (block benches with drift, 1024-cycle records and both calibrations) | 4 | 6 core-minutes at tt | about 25 |
| loops, start-up, build, tests, faults and signoff/integrator.toml; the LIN fault reruns the model at every corner, beside the other faults | | | about 60 |
| logic bench and flow | 2 | seconds; the flow about 2 core-minutes | about 3 |
| total | | | about 385 planned; 443 measured in 3433 s at 1306211 (R1), 516 in 3965 s at 3486418 (R6), 467 in 3771 s at b7cf7d3 with one place a core for the conversions (R8) |

The LIN circuits added 42 MOS to the merged integrator (130 against 88) and
an enable path to every converter run. Four changes kept a Newton iteration
of a conversion at its earlier cost (2.87 against 2.85 ms, design note "CI
schedule", section 7): KLU in place of the default solver, static level
shifters for the trim pins that also give each bit's complement, couplings
below 0.5 fF between nets other than S, T, TB, OUT, CIO and A2's inner nodes
moved to ground in the extraction, and no input cells on the host-only logic
pins. The clock's rest during power-up (section 6 of that note) removes
about 15 % of the time points of a 2 MHz conversion and about 2 % at 1 MHz,
which pays for the LIN conversion.

A 64-cycle conversion took 629 to 665 s of CPU at tt on a lightly loaded
machine (commit 0d0a33b), and about 13.3 minutes with every core busy in R1.
CI would take about three hours on a machine with two cores, over CI's
limit of two hours.

CI prints its core-minutes beside its wall time at the end of `bash .ci/run`.

## 6  Folders

The code is kept in folders by the kind of code, as the table below gives.
`software/` holds the only code that a customer's firmware needs. The bench
scripts are run from the project root by the `command` and `post` keys of
signoff/cdc.toml and signoff/integrator.toml and by the Makefile, and import
one another from their own folder.

| Folder | Contents |
|---|---|
| `circuit/`, `logic/` | SPICE subcircuits of the IP and its control logic |
| `layout/`, `flow/` | Drawn integrator core and the OpenROAD flow of the control logic |
| `software/` | Product software: the trim searches and calibration procedures of both modes (`calibrate.py`) and the formulas that turn a count into x (`linearize.py`) |
| `bench/` | Testbench decks, with their shared parts in `bench/common/` |
| `bench/scripts/` | Command scripts and post-processors of the benches, and the runner of the real-number model |
| `model/` | Real-number model of the analog path in SystemVerilog |
| `sizing/` | gm/ID tables and the error budget |
| `signoff/` | Sign-off configurations, their limits and the open items |
| `tests/` | Tests of the Python code and the planted faults |
| `doc/` | Datasheet, design notes, design review and recorded attempts |
| `doc/tools/` | Generators of the datasheet's data and curves |
