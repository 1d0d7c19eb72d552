# majolica-gauge

majolica-gauge is a switched-capacitor charge-balancing capacitance-to-digital
converter for a capacitive pressure die, built in IHP SG13G2 from sg13_hv MOS,
cap_cmim capacitors and sg13g2_stdcell logic. A charge amplifier moves the
sensor charge C(x) Vr onto a hold capacitor every clock cycle, and an
integrator takes that charge less the offset charge Cc Vr, so only
dC = C(x) - Cc accumulates. Each comparator decision of 1 removes Cr Vr, and
after N cycles the count is m = round(N dC / Cr). Vr is 1.0 V and Cr is 2.4 pF.
The converter runs from VDDA = 2.7 to 3.6 V and -40 to 125 C with a 1 MHz
clock, and N is 64 or 1024.

## 1  Block diagram

The figure below shows the signal path. Every block is one SPICE subcircuit
in `circuit/`, and the control logic is `logic/cdc_ctrl.sv`.

```
             VREF                          CR_EN, CH_EN, INT_RST (retimed)
              |                                      |
 EXC <--[EXC switches]   CH        T    +------------v-------------+
              |        +-||--+----o----| integrator: A2, Ci, Cc+trim,|--AOUT--+
 sensor C(x)  |        |     |    |     | Cr, Ch, T and plate switches|       |
              |    +---+ Cf  |    +-----+----------------------------+       |
 SNS ---------+----| A1 |----+ OUT1                   ^ D                    |
                   +----+  (sample_hold)              |                      |
                                              +-------+-------+   INP  <----+
 CLK -->[levelshift_up]-->[clockgen]--> phases | comparator   |   INN = VREF
 TRIM[5:0] -->[levelshift_up] --> TR[5:0]      +-------+-------+
                                                       | D
 bias (beta multiplier), gaterail (VREF + Vgs)          v
                                              [levelshift_down] --> DEC
 cdc_ctrl (SystemVerilog, VDDD): RST_N, START, MODE64, DEC --> COUNT, DONE, OVR,
                                 INT_RST, CR_EN, CH_EN
```

The integrator is drawn as one leaf cell by `layout/integrator.py` (`make
layout` writes `build/gds/integrator.gds`). It holds A2 with an
interdigitated input pair, the T, reset and bottom-plate switches with their
gate drivers, and an 8 by 8 array of 400 fF units in which Cr, Cc and Ci
share one centroid inside a ring of dummy units, with Ch and the 63 trim
units beside it. A2's output (OUT) and the Ci bottom plates with the reset
switch (CIO) are separate pins, joined in cdc_top, and the sample/hold cell
likewise brings out A1's output and its feedback plates (CFO), so that the
loop benches can break each amplifier's loop. `signoff/integrator.toml`
checks the cell by DRC, LVS and extraction and holds A2's phase margin on
the extracted cell. The figure below shows the layout.

![Integrator layout](doc/integrator_layout.png)

## 2  Results

The table below is signoff's specification table from `bash .ci/run` in a
fresh clone of commit a0515c8, beside a copy of shared/ with an empty HOME
(CI wall time 5942 s, 566 core-minutes). In that configuration the
integrator is the drawn cell, extracted by signoff, and every other block is
its schematic netlist, so count64, count64_tt, count64_2mhz, steps, pm_int,
supply and the over-range rows are figures of the extracted core, and pm_sh
and startup are schematic figures (signoff's status column says "on the
schematic" for every row of a configuration of kind models). That run ended
in SIGNOFF FAIL for signoff/cdc.toml, because sample 4 of the steps row
stopped with a timestep too small at 15.5 us and gave no value. The other 19
samples lay from 0.89839 to 0.89969. The row has since been added to
`signoff/pending` with that reason, which changes the verdict to SIGNOFF OPEN
and no figure. Every other row that is not met stands there too. The steps
testbench has since moved to the signal path alone, where all 20 samples ran
to their ends (0.8986 to 0.89984, doc/attempts/steps-4.md), and the row has
left `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 64-cycle count against 64 dC/Cr at x = 0, 0.5, 0.75, typical | at most 1 | 0.5995 | counts | tt | 0.0201 | 0.5995 | met on the schematic |
| 64-cycle count against 64 dC/Cr at x = 0, 0.5, 0.75, core extracted | at most 1 | 0.6485 | counts | ss_hot | 0.0201 | 0.6485 | met on the schematic |
| 64-cycle count with a 2 MHz clock | at most 1 | 52.576 | counts | ss_cold fclk=2000000.0 | 0.18465 | 52.576 | missed on the schematic (stretch) |
| charge-amplifier OTA phase margin, real load | at least 55 | 74.446 | deg | ff_cold | 74.446 | 95.245 | met on the schematic |
| integrator OTA phase margin, real load | at least 55 | 62.051 | deg | ff_cold | 62.051 | 113.73 | met on the schematic |
| bias start-up after a supply ramp | at most 20 | 0 | us | tt | 0 | 0 | met on the schematic |
| integrator step difference x = 0.75 to 0 over the Cr step, 20 mismatch samples | at least 0.8955, at most 0.9045 |  |  |  |  |  | not measured |
| VDDA supply current during conversion, 3.3 V, 27 C | at most 350 | 316.87 | uA | tt | 316.87 | 316.87 | met on the schematic |
| count INL of 1024, each corner's parameters | at most 2 |  | counts |  |  |  | not measured |
| linearized pressure error over x = 0 to 0.75, with quantization | at most 1.5 |  | %FS |  |  |  | not measured |
| zero-pressure count drift of 1024 over 2.7 to 3.6 V and -40 to 125 C | at most 2 |  | counts |  |  |  | not measured |
| model against transistors, 64-cycle count | at most 1 |  | counts |  |  |  | not measured |
| self-checking bench of the control logic | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations of the logic | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| OVR after a 64-cycle conversion at x = 0.85 | at least 1 | 1 | bit | tt | 1 | 1 | met on the schematic |
| COUNT after a 64-cycle conversion at x = 0.85 | at least 64, at most 64 | 64 | counts | tt | 64 | 64 | met on the schematic |
| count against 64 dC/Cr at x = 0.5 right after the over-range conversion | at most 1 | 0.5995 | counts | tt | 0.5995 | 0.5995 | met on the schematic |

The drawn integrator's own configuration, signoff/integrator.toml, ended in
SIGNOFF PASS (DRC, LVS, extraction, the planted layout fault and the row
below) in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| integrator OTA phase margin, drawn core extracted as its load | at least 55 | 62.051 | deg | ff_cold | 62.051 | 113.73 | met |

conv64 gave the following errors and counts at x = 0, 0.5 and 0.75 in that
run. The 2 MHz row is a stretch row and gates nothing.

| Corner | Clock | Errors (counts) | Counts |
|---|---|---|---|
| tt | 1 MHz | 0.41, 0.60, 0.02 | 0, 19, 58 |
| tt | 2 MHz | 0.41, 1.60, 8.98 | 0, 18, 49 |
| ss_hot | 1 MHz | 0.18, 0.65, 0.58 | 0, 17, 52 |
| ss_hot | 2 MHz | 0.18, 3.65, 13.58 | 0, 14, 39 |
| ss_cold | 1 MHz | 0.18, 0.35, 0.58 | 0, 18, 52 |
| ss_cold | 2 MHz | 0.18, 4.65, 52.58 | 0, 13, 0 |
| ff_cold | 1 MHz | 0.45, 0.25, 0.34 | 0, 22, 64 |
| ff_cold | 2 MHz | 0.45, 0.75, 5.34 | 0, 21, 59 |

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
| CLK | input | 1 MHz clock, high is phi1 (integrate), low is phi2 (sample, compare) |
| START | input | starts a conversion on a falling edge of CLK, obeyed only when idle |
| MODE64 | input | 1 selects 64 cycles, 0 selects 1024, captured with START |
| TRIM[5:0] | input | Cc trim, 10 fF a step |
| COUNT[9:0] | output | result, held until the next conversion ends |
| DONE | output | high from the end of a conversion to the next accepted START |
| OVR | output | every counted decision was 1; COUNT then reads N, or 1023 for N = 1024 |

## 4  Getting started

On a fresh machine the first command below installs what the project uses
and runs one 64-cycle conversion at x = 0.5 at the typical corner, which
prints its count and its error against 64 dC/Cr. The second runs the tests of
the measurement scripts.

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
model takes (doc/blocks.md).

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with
numpy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off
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
schematic. The table below gives the cost of the benches at tt with that
netlist, read from each run's `cost.txt` (`rusage`).

| Bench | Run | Simulated | CPU | Wall |
|---|---|---|---|---|
| conv64 at 1 MHz | 3 conversions side by side (x = 0, 0.5, 0.75) | 74 us each | 629, 665 and 665 s | 11.2 min |
| conv64 at 2 MHz | 3 conversions side by side | 39.5 us each | 606, 616 and 623 s | 10.5 min |
| supply | 10 cycles of a conversion at x = 0.5 | 21 us | 184 s | 3.1 min |

The runs were `signoff sim signoff/cdc.toml conv64 --corner tt` (and with
`--at fclk=2e6`) and `signoff sim signoff/cdc.toml supply --corner tt`. Each
clock edge sets off a cascade of transitions in the level shifter, the clock
generator, the switch drivers and the comparator, which takes about 300 time
points at trtol 1, and the time step is held to 5 ns between edges. ngspice's
default truncation tolerance of 7 would cut the points at the edges by more
than half, but with any tolerance above 1 the over-range and ff_cold windows
stopped with a timestep too small within a few microseconds (design note
"Top level: timestep too small after a failed Newton step"), so the benches
keep trtol 1.

The supply bench averages the VDDA current over ten whole cycles from the
end of cycle 3 and stops there. It read 316.86 uA, against 316.87 uA over a
whole conversion in the CI run of commit a0515c8. conv64 also prints the
fractional count of each conversion from the residue on the integrator after
the last counted strobe (frac_1 to frac_3), which read 0.309, 19.499 and
57.857 at 1 MHz against 64 dC/Cr of 0.409, 19.600 and 57.980.

CI runs the two configurations side by side and is planned at about 370
core-minutes, 46 minutes on eight busy cores. The design note "CI schedule"
gives the plan and how signoff orders the runs.

CI prints its core-minutes beside its wall time at the end of `bash .ci/run`.
