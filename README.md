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

## 2  Results

The table below is signoff's specification table from `bash .ci/run` (which
runs `signoff run signoff/cdc.toml`) in a fresh clone of commit 416e7f4. Every
transistor figure comes from the schematic netlists, because no block is
drawn yet. The verdict of that run was SIGNOFF OPEN, and every row that is
not met stands in `signoff/pending` with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 64-cycle count against 64 dC/Cr at x = 0, 0.5, 0.75, typical | at most 1 | 0.8195 | counts | tt | 0.24285 | 0.8195 | met on the schematic |
| 64-cycle count against 64 dC/Cr at x = 0, 0.5, 0.75, core extracted | at most 1 |  | counts |  |  |  | not measured |
| 64-cycle count with a 2 MHz clock | at most 1 |  | counts |  |  |  | not measured (stretch) |
| charge-amplifier OTA phase margin, real load | at least 55 | 73.888 | deg | ff_cold | 73.888 | 96.266 | met on the schematic |
| integrator OTA phase margin, real load | at least 55 | 69.513 | deg | ff_cold | 69.513 | 115.71 | met on the schematic |
| bias start-up after a supply ramp | at most 20 | 0 | us | tt | 0 | 0 | met on the schematic |
| integrator step difference x = 0.75 to 0 over the Cr step, 20 mismatch samples | at least 0.8955, at most 0.9045 | 0.89161 |  | tt sample 15 | 0.89161 | 0.89699 | missed on the schematic |
| VDDA supply current during conversion, 3.3 V, 27 C | at most 350 | 290.8 | uA | tt | 290.8 | 290.8 | met on the schematic |
| count INL of 1024, each corner's parameters | at most 2 |  | counts |  |  |  | not measured |
| linearized pressure error over x = 0 to 0.75, with quantization | at most 1.5 |  | %FS |  |  |  | not measured |
| zero-pressure count drift of 1024 over 2.7 to 3.6 V and -40 to 125 C | at most 2 |  | counts |  |  |  | not measured |
| model against transistors, 64-cycle count | at most 1 |  | counts |  |  |  | not measured |
| self-checking bench of the control logic | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| routing and DRC violations of the logic | at most 0 |  |  |  |  |  | not measured |
| worst setup slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack, slow and fast, 5% derate | at least 0 |  | ns |  |  |  | not measured |

At the other corners conv64 gave the following errors (counts at x = 0, 0.5
and 0.75). The ff_cold run stopped at 173.5 us with a timestep too small.

| Corner | Errors | Counts |
|---|---|---|
| tt | 0.24, 0.44, 0.82 | 0, 19, 57 |
| ss_hot | 0.24, 0.70, 1.62 | 0, 17, 51 |
| ss_cold | 0.24, 0.70, 0.62 | 0, 17, 52 |
| ff_cold | no value | run stopped |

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

On a fresh machine the two commands below install what the project uses and
then run a 64-cycle conversion at the typical corner, which prints each count
and its error, and the tests of the measurement scripts.

```
bash .ci/setup && make conv64
bash .ci/setup && make test
```

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with
numpy and pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off
command `signoff`. `signoff run signoff/cdc.toml` judges every row of the
specification, and only a run whose last line is SIGNOFF PASS is signed off.
Rows not met yet are listed with their reasons in `signoff/pending`.

## 5  Simulation time

One 64-cycle conversion at tt takes about 13 minutes of one core. The conv64
bench runs three conversions (217 us of simulated time) and took about 39
minutes of CPU in the clean-clone CI run of commit 416e7f4, read from the
process table near its end. The cost is set by the clock edges: each one
starts a cascade of digital transitions that takes about 300 time points, and
the d_cosim instance makes ngspice tighten its truncation tolerance for the
whole circuit (`doc/design_notes/top-simulation-time.md`). CI runs conv64 at
four corners at 1 and 2 MHz, the 20 steps samples and the supply bench in
parallel, and that run took 3745 s of wall time on 8 cores, against an aim of
30 minutes.
