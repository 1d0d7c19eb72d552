# majolica-gauge: capacitance-to-digital converter for a capacitive pressure die

## 1 Features

- Switched-capacitor charge balancing with offset-capacitance cancellation:
  only ΔC = C(x) − Cc is converted
- 64-cycle (6-bit) and 1024-cycle (10-bit) conversions, selected by a pin
- Ratiometric count m = round(N·ΔC/Cr), Cr = 2.4 pF, Vr = VREF = 1.0 V
- LIN mode, selected by a pin: the count is the pressure itself,
  m = 1.2·N·x, made by a reference that follows the sensor, with a
  pressure error of at most 0.16 % of full scale at every corner after a
  two-point calibration (model, R6)
- Linearized pressure error 0.17 % of full scale at typical for the
  model's part, whose zero count of 5.99 is stored as 6 (limit 1.5 %;
  model, R8)
- Count INL at most 0.56 of 1024 and zero-count drift at most 1.99 of 1024
  over 2.7 to 3.6 V and −40 to 125 C (model, R8)
- 6-bit offset trim and 6-bit LIN reference trim, 10 fF a step
- Two-point calibration of the linear mode, at most 0.21 % of full scale at
  every corner (model, R6)
- Over-range flag in both modes
- VDDA 2.7 to 3.6 V at 327 µA typical (extracted integrator, R8), VDDD
  1.08 to 1.32 V
- 1 MHz clock; the 64-cycle count also holds at 2 MHz at every corner
  (extracted, R8), with a class-AB charge amplifier
- IHP SG13G2: sg13_hv MOS, cap_cmim capacitors, sg13g2_stdcell logic

## 2 Description

The converter measures a capacitive pressure die whose capacitance follows
C(x) = C0 (1 − αx)/(1 − x), with C0 = 2 pF, α = 0.64 and x from 0 to 0.75
(full scale), so that C(x) runs from 2.0 to 4.16 pF. Each sensor pad carries
about 1 pF to VSS.

Every clock cycle the charge amplifier A1 moves C(x)·Vr onto its feedback
capacitor Cf, and the hold capacitor CH (matched to Cf) carries the same
charge to the integrator A2. In the same integration phase the integrator
takes −Cc·Vr from the offset capacitor (1.6 pF plus the trim), and −Cr·Vr
when the comparator decided 1 on the state left by the previous
integration. A first-order loop of this kind keeps A2's output near VREF,
and the number of ones over N cycles is m = round(N·ΔC/Cr). Ch subtracts
half a Cr step in the first cycle, so the count rounds instead of
truncating.

In LIN mode (pin LIN high) a decision of 1 no longer applies Cr. It keeps
the charge of CHb, 10 of CH's 12 units, off the integrator and adds the
charge of a reference capacitor Cα instead, so the reference of each
decision follows the sensor and the count becomes m = g·N·x with
g = CH/CHb = 1.2 (section 10).

VREF is both the excitation level and the analog ground. Every capacitor
bottom plate switches between VSS and VREF, so the count is a ratio of
capacitors with a single reference voltage. The switches whose charge is
integrated take their gate level from a rail referred to VREF and carry
half-size dummies, so their injected charge does not follow VDDA.

## 3 Block diagram

The signal path is shown below. Every block is one SPICE subcircuit in
`circuit/`, and the control logic is `logic/cdc_ctrl.sv`.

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

The blocks are listed in the table below.

| Block | Function |
|---|---|
| bias | beta multiplier with an rppd resistor and its own start-up, mirrors for every block |
| gaterail | gate high level of the integrated-charge switches, VREF plus a replica Vgs |
| ota_sh (A1) | folded-cascode OTA with PMOS input, 150 µA budget |
| sample_hold | A1, Cf and CH (4.8 pF each, CH split into CHa of 2 units on T and CHb of 10 units on TB), reset switch, sensor excitation switches |
| ota_int (A2) | folded-cascode OTA with PMOS input, 100 µA budget |
| integrator | A2, Ci (9.6 pF), Cc with trim, Cr, Ch, Cα with trim, T and TB switches, bottom-plate switches, reset; drawn |
| comparator | PMOS-input preamplifier, regenerative latch and SR output |
| clockgen | non-overlapping φ1 and φ2 with early copies for the top-plate switches |
| levelshift_up, levelshift_down | VDDD to VDDA and back |
| levelshift_static | VDDD to VDDA for the trim pins, giving each bit and its complement |
| retime | VDDA-domain latches that pass each logic enable in φ2 and hold it through φ1 |
| cdc_ctrl | sequencer and 10-bit counter, asynchronous reset, on sg13g2_stdcell |

## 4 Pin description

The IP has the pins below. Digital pins are at VDDD levels.

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | analog supply, 2.7 to 3.6 V |
| VDDD | supply | logic supply, 1.08 to 1.32 V |
| VSS | supply | common ground |
| VREF | input | 1.0 V reference and analog ground, decoupled on chip |
| EXC | output | sensor drive, VSS in φ2 and VREF in φ1 |
| SNS | input | sensor sense plate, A1's inverting input |
| CLK | input | conversion clock, 1 MHz; high is φ1 (integrate), low is φ2 (sample, compare) |
| RST_N | input | asynchronous reset, active low, released on CLK |
| START | input | starts a conversion on a falling edge of CLK, obeyed only when idle |
| MODE64 | input | 1 selects 64 cycles, 0 selects 1024, captured with START |
| LIN | input | 1 selects the linear pressure code (LIN mode), captured with START |
| TRIM[5:0] | input | Cc trim, 10 fF a step |
| TRIMA[5:0] | input | Cα trim, 10 fF a step on top of 0.8 pF; used in LIN mode |
| COUNT[9:0] | output | result, held until the next conversion ends |
| DONE | output | high from the end of a conversion to the next accepted START |
| OVR | output | every counted decision was 1; COUNT then reads N, or 1023 for N = 1024 |

## 5 Operating conditions

The converter is specified and simulated at the corners below. Passives
(cap_cmim and rppd) go to their worst case with slow MOS and to their best
case with fast MOS.

| Corner | MOS | VDDA | VDDD | Temperature | Passives |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| ss_hot | slow | 2.7 V | 1.08 V | 125 C | wcs |
| ss_cold | slow | 2.7 V | 1.08 V | −40 C | wcs |
| ff_cold | fast | 3.6 V | 1.32 V | −40 C | bcs |

Four crossings (slow and cold at 3.6 V, fast and hot at 2.7 V, and passives
against MOS) were run block by block outside CI (section 15).

## 6 Electrical characteristics

Each figure below names its source and its run. *Extracted* means that the
deck simulated the drawn integrator as extracted by Magic (each device's
fingers merged), with every other block as its schematic netlist.
*Schematic* means schematic netlists throughout. *Model* means the
real-number model whose parameters came from block benches on the extracted
integrator at the same corner. The runs are listed in section 16.

| Parameter | Conditions | Typ | Worst | Limit | Unit | Source | Run |
|---|---|---|---|---|---|---|---|
| 64-cycle count error against 64·ΔC/Cr | x = 0, 0.5, 0.75, tt | 0.58 | | at most 1 | counts | extracted | R8 |
| 64-cycle count error against 64·ΔC/Cr | x = 0, 0.5, 0.75, every corner | | 0.73 (ff_cold) | at most 1 | counts | extracted | R8 |
| 64-cycle count error at 2 MHz (stretch) | x = 0, 0.5, 0.75, every corner | 0.58 (tt) | 0.73 (ff_cold) | at most 1, met | counts | extracted | R8 |
| Count INL, 1024 cycles | codes below over range, every corner | 0.56 (tt) | 0.56 (tt) | at most 2 | counts | model | R8 |
| Linearized pressure error | x = 0 to 0.75, tt, the model's part, whose zero count of 5.99 is stored as 6, quantization included | 0.17 | | at most 1.5 | % FS | model | R8 |
| Zero-count drift, 1024 cycles | 2.7 to 3.6 V, −40 to 125 C, nominal part and five mismatch samples | 1.74 (tt) | 1.99 (ff_cold) | at most 2 | counts | model | R8 |
| Zero count m0 | x = 0, 3.3 V, 27 C, trim chosen for 5 | 6 (tt) | 3 to 6 | | counts | model | R8 |
| Step ratio (step at x = 0.75 − step at x = 0)/Cr step | tt, 20 mismatch samples | | 0.8991 to 0.8999 | 0.8955 to 0.9045 | | extracted, signal path | R8 |
| Onset of over range, 1024 cycles | cap bcs (ff_cold) | | x = 0.749 | | | model | R8 |
| Onset of over range, 1024 cycles | tt, ss | 0.7683 (tt) | 0.7850 (ss) | | | model | R8 |
| Model against transistors, 64-cycle count | x = 0, 0.5, 0.75, every corner | 0 | 0 | at most 1 | counts | model and extracted | R8 |
| Model against transistors, fractional count | x = 0, 0.5, 0.75, every corner | 0.10 | 0.15 (ss_cold) | at most 2 | counts of 1024 | model and extracted | R8 |
| VDDA supply current | conversion at x = 0.5, 3.3 V, 27 C | 327.3 | | at most 350 | µA | extracted | R8 |
| VDDA supply current | 2.7 to 3.6 V, 27 C, tt | 318.4 to 332.2 | | | µA | extracted | R10 |
| Bias start-up | 10 µs and 10 ms supply ramps, every corner | 0 | 0 | at most 20 | µs | schematic | R8 |
| A1 phase margin | transfer and reset, real loads, every corner | | 70.8 (ff_cold) | at least 55 | deg | schematic | R8 |
| A1 GBW·β, transfer at x = 0.75 | every corner | 9.6 (tt) | 7.9 (ss_hot) | | MHz | schematic | R8 |
| A1 slew current, sourced in φ2 and sunk in φ1 | x = 0.75, 2 MHz, every corner | 156, 220 (tt) | 117, 166 (ss_cold) | | µA | extracted | R3 |
| A1 adaptive tail loop, peak return ratio | 100 µA sourced or sunk, every corner | 0.41 (tt) | 0.48 (ss_cold) | at most 0.8 | | schematic | R8 |
| A2 phase margin | integration, hold and reset, real loads, every corner | | 65.5 (ff_cold) | at least 55 | deg | extracted | R8 |
| A2 crossover in integration | every corner | 6.8 (tt) | 5.3 (ss_hot) | | MHz | extracted | R8 |
| Over-range flag | 64 cycles, x = 0.85, tt | OVR = 1, COUNT = 64 | | OVR = 1, COUNT = 64 | | extracted | R8 |
| Count after over range | 64 cycles, x = 0.5 right after x = 0.85, tt | 0.58 | | at most 1 | counts | extracted | R8 |
| Logic checks | conversions, modes, LIN, over range, reset, START, MODE64 and LIN sequences | 0 failures of 254 checks, 0 unknown outputs | | 0 | | logic bench (Icarus) | R8 |
| Logic setup slack | routed, slow and fast, 5 % derate, 2 MHz clock | | 16.59 (slow) | at least 0 | ns | routed logic | R8 |
| Logic hold slack | routed, slow and fast, 5 % derate | | 0.20 (fast) | at least 0 | ns | routed logic | R8 |
| Logic routing, antenna and DRC violations | routed cdc_ctrl, density rules apart | 0 | | 0 | | routed logic | R8 |

The reference 64·ΔC/Cr of the count rows above and of section 13 takes Cc
and Cr as drawn, each unit at the kit's cap_cmim value for the corner plus
the capacitance that the extracted array adds between its plates (2.1 fF a
Cr unit, 2.6 fF a Cc unit, 0.6 fF a trim unit, from the extraction of
9e0e74b; 2.0, 2.5 and 0.6 fF on the circuits of R5, from that of da9d987),
at the TRIM code of each run (36 at tt, 20 at ss, 56 at ff).

The VDDD current and the noise of the converter were not simulated. The
kT/C noise on the T node (10.6 pF) is estimated from .noise at 2.1·10⁻¹⁶ C rms
a cycle, 0.01 count over 1024 cycles. The estimate comes from the error
budget, not from a transient, because ngspice's devices are silent in
transient analysis and it has no periodic noise analysis.

## 7 Conversion timing

A conversion starts on the falling edge of CLK at which START is high and
the logic is idle. Falling edges are counted from that edge (edge 0). The
events of a conversion of N cycles are listed in the table below.

| Edge | Event |
|---|---|
| 0 | START sampled high; MODE64 and LIN captured; INT_RST falls; CH_EN rises; DONE falls |
| φ1 after edge 0 | integration 1: sensor charge, −Cc·Vr and −Ch·Vr; Cr off |
| 1 | comparator strobes the state after integration 1 (d[1]); CH_EN falls; CR_EN rises (LIN_EN in LIN mode) |
| φ1 after edge k | integration k + 1, with −Cr·Vr when d[k] = 1 (in LIN mode, CHb's charge kept off S and +Cα·Vr) |
| k + 1, k = 1 to N | d[k] counted |
| N + 1 | DONE rises; COUNT and OVR take their new values; INT_RST rises; CR_EN or LIN_EN falls |

A conversion therefore takes N + 1 clock periods from the START edge to
DONE: 65 µs in the 64-cycle mode and 1025 µs in the 1024-cycle mode at
1 MHz. The logic's enables change on falling edges of CLK and pass retiming
latches in the VDDA domain, so each takes effect in the φ1 that follows. The
figure below shows both modes.

```
edge            0     1     2             N-1    N    N+1   N+2
CLK         ‾‾‾‾\__/‾‾\__/‾‾\__/‾‾  ...  \__/‾‾\__/‾‾\__/‾‾\__/‾‾
START       __/‾‾‾‾‾\____________________________________________
MODE64, LIN ==X= captured at edge 0, free afterwards ============
INT_RST     ‾‾‾‾\______________________  ...  _________/‾‾‾‾‾‾‾‾‾
CH_EN       ____/‾‾‾‾\_________________  ...  ___________________
CR_EN       _________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾  ...  ‾‾‾‾‾‾‾‾‾\_________   (LIN_EN in LIN mode)
DONE        ‾‾‾‾\______________________  ...  _________/‾‾‾‾‾‾‾‾‾
COUNT, OVR  ==== previous result ======  ...  =========X= new ===

N = 64:   edge N+1 comes 65 periods after edge 0 (65 µs at 1 MHz)
N = 1024: edge N+1 comes 1025 periods after edge 0 (1025 µs at 1 MHz)
```

The routed logic is timed against the interface budgets below at a 2 MHz
clock with a 5 % derate (`flow/cdc_ctrl.sdc`), so the 1 MHz clock has more
margin on every path.

| Signal | Budget |
|---|---|
| START, MODE64, LIN | change after CLK rises and are valid within 150 ns |
| COUNT, DONE, OVR | change as CLK falls and are valid 150 ns before the next rising edge |
| DEC (internal) | valid 80 ns after CLK falls (comparator decision and down shifter) |
| INT_RST, CR_EN, CH_EN, LIN_EN (internal) | valid 20 ns before CLK rises, at the retiming latches |
| RST_N | asserts at any time; reaches every register and output within 20 ns |

START may stay high through a conversion. It is ignored until DONE rises,
and if it is still high at the next falling edge a new conversion starts
there, so DONE is high for one clock period. MODE64 and LIN may change at
any time after the START edge. RST_N clears every output at once when it falls (DONE,
OVR and COUNT to 0, INT_RST to 1, CR_EN, CH_EN and LIN_EN to 0) and is released
through a two-stage synchronizer on falling edges of CLK. Each of these
sequences is a case of the logic bench (`doc/logic_bench.md`).

## 8 Typical performance curves

Each curve below was drawn by `doc/tools/plots.py` from
`doc/data/datasheet.json`, which `doc/tools/datasheet_data.py` wrote from the
recorded runs named on each plot (section 16).

The 64-cycle count of the transistors follows the model and 64·ΔC/Cr at
every corner.

![Count against x](plots/count_against_x.png)

The linearized pressure error at typical stays within ±0.2 % of full scale
for the model's part, with its 1024-cycle counts and its stored zero count
(section 9).

![Pressure error against x](plots/pressure_error.png)

The deviation of the 1024-cycle count from its best straight line is
dominated by quantization and stays within 0.6 count at every corner (R8).

![INL against code](plots/inl.png)

The zero count of a part trimmed at 3.3 V and 27 C is shown below over supply
and temperature.

![Zero count against temperature](plots/zero_count.png)

The supply current rises by 13.8 µA (4.3 %) from 2.7 to 3.6 V (R10).

![Supply current](plots/supply_current.png)

## 9 Trim, zero count and linearization

Each part is trimmed once at 27 C and 3.3 V with the sensor at zero
pressure (x = 0). The trim code is set from the pins so that the 1024-cycle
zero count of the linear mode lies between 3 and 7, nearest 5, and that
count is stored as m0. The code is about 35 at cap typical, 19 at cap wcs and
55 at cap bcs (model, R6). The trim code must be chosen from the part's own
zero count, because A2's offset mismatch of up to 1.5 mV moves the zero
count by about 6 counts: with one nominal code on every mismatch sample,
some samples read 0 (`doc/design_notes/model-trim-each-part.md`).

With the fixed gain of the design, the pressure is found from a 1024-cycle
count m as

    r = 1.2·(m − m0)/1024,    x = r/(1 − α + r),   α = 0.64

The gain 1.2 holds only where Cr has its typical value, so at ss and ff the
error reaches 3.1 to 3.5 % of full scale (table below). A second
calibration point removes it. With the count m_cal at a known position
x_cal, full scale where it is not over range,

    r = r_cal·(m − m0)/(m_cal − m0),    r_cal = x_cal·(1 − α)/(1 − x_cal)

and x follows as above, with r_cal = 1.08 at x_cal = 0.75. At cap bcs full
scale is over range (section 11), and the calibration point is the highest
position below the onset of over range. The searches, the stored values and
their software are described in `doc/calibration.md`. The errors of both
forms at every corner are listed below (model, R6, 1024 cycles, x = 0 to
0.75, quantization included).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| TRIM, zero count m0 | 35, 6 | 19, 3 | 19, 3 | 55, 6 |
| x_cal, m_cal | 0.75, 927 | 0.75, 845 | 0.75, 842 | 0.7475, 1015 |
| fixed gain 1.2 (% FS) | 0.17 | 3.26 | 3.10 | 3.60 |
| two points (% FS, row pressure_cal) | 0.16 | 0.17 | 0.20 | 0.15 |

Because m0 is stored as a whole count, a part whose zero count lies between
two integers reads up to half a count more error near zero pressure, in
either form of the linearization.

The least zero count over supply, temperature and five mismatch samples,
each with its own trim, is 2 counts (model, R6), so drift never
reaches the dead zone at 0.

## 10 LIN mode

### 10.1 Transfer

With LIN high at START, every decision of 1 of the conversion applies the
LIN reference in place of Cr. The hold capacitor CH is split into CHa
(2 units) on T and CHb (10 units) on TB. TB joins S in φ1 like T, except in
the φ1 of a decision of 1, where it stays on VREF, so only CHa/CH = 1/6 of
the sensor charge reaches the integrator, and the reference capacitor Cα
(two units and TRIMA) moves its bottom plate from VREF to VSS, adding
Cα·Vr. The charge of a cycle is then

    d = 0:  q = (C(x) − Cc)·Vr
    d = 1:  q = (C(x) − Cc)·Vr − (C(x)/g − Cα)·Vr,      g = CH/CHb = 1.2

and over N cycles the balance gives

    m = g·N·(C − Cc)/(C − g·Cα)

which is g·N·x when Cc = C0 and g·Cα = α·C0 (Cα = 1.067 pF). Full scale
(x = 0.75) reads 0.9·N, 922 of 1024 or 57.6 of 64. The reference removed by
a decision runs from 0.60 pC at x = 0 to 2.40 pC at x = 0.75, so the
integrator's steps stay within those of the linear mode. Because g is a
ratio of units in one array, full scale reads 0.9·N at every cap corner once
the two trims are set. The counter, OVR and the timing are those of the
linear mode.

In the first cycle Ch subtracts 1.2 pC, which is two LIN references at
x = 0. The 64-cycle LIN count is therefore (g·64·(C − Cc) − g·Ch)/(C − g·Cα)
+ 1/2, floored at 0, and reads 0 at x = 0 for a zero count of 5. The
1024-cycle count absorbs this shift in its calibration, so the zero point
is read with 1024 cycles.

### 10.2 Calibration

The LIN calibration follows the trim of section 9 and uses 1024-cycle
conversions at zero pressure and at full scale, as listed below.

| Step | Sensor | Pins | Action |
|---|---|---|---|
| 1 | x = 0 | LIN = 0 | set TRIM for a zero count of 3 to 7 (section 9) |
| 2 | x = 0 | LIN = 1, TRIMA = 27 | read the first LIN zero count m0′ |
| 3 | x = 0.75 | LIN = 1 | search TRIMA for the count nearest 0.9·N + m0′/4, and store that count as m_fs |
| 4 | x = 0 | LIN = 1, TRIMA from step 3 | read the LIN zero count again and store it as m0 |

The host then computes

    x = 0.75·(m − m0)/(m_fs − m0)

The target holds a quarter of the zero count because every fixed charge a
cycle (the zero residue C0 − Cc and the first cycle's Ch step) converts to
counts through the reference of a decision, which grows as 1/(1 − x), so
its counts fall to a quarter of m0 at full scale. Aiming at 0.9·N + m0
instead would move Cα by about 40 fF and bend the transfer by 1.4 % of full
scale at a zero count of 5. The zero count depends on Cα, so step 4 reads it
again with the chosen code. A count rises by about 3.8 a TRIMA code at full
scale, and the search takes at most 10 conversions. `doc/calibration.md`
gives the searches, the checks that reject a part, and the software.

### 10.3 Pressure error

The model of each corner was calibrated with the steps above at the
corner's own supply and temperature, and then converted x = 0 to 0.75
(model, R6, 1024 cycles, quantization included). The results are
listed below.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| TRIMA | 25 | 16 | 16 | 35 |
| LIN zero count m0 | 23 | 29 | 15 | 23 |
| pressure error after two points (% FS, row lin_pressure) | 0.10 | 0.13 | 0.07 | 0.15 |

### 10.4 Counts on transistors

The 64-cycle LIN counts of the whole circuit at tt, with the trims that the
benches compute from the capacitors as drawn (section 6, and 1.7 fF a Cα
unit; TRIM 36, TRIMA 25), are listed below against the balance of
section 10.1.

| x | COUNT | Balance with Ch | Error (counts) | Run |
|---|---|---|---|---|
| 0 | 0 | 0.10 | 0.10 | R9, model 0 |
| 0.5 | 38 | 38.64 | 0.64 | R9, model 38 |
| 0.75 | 58 | 57.96 | 0.04 | R9, model 58 |
| 0.75 | 58 | 57.96 | 0.04 | R8 (count64_lin), model 58 |

R9 and R8 ran on the final circuits. R7, on the circuits before the last
change of the gate rail (section 16), gave the same counts.

## 11 Input range

The input range of each mode is listed below.

| Mode | Range | Limit |
|---|---|---|
| linear, tt and ss | x = 0 to 0.75 | over range above x = 0.7683 (tt) and 0.785 (ss) |
| linear, cap bcs (ff_cold) | x = 0 to 0.749 | over range above that point |
| LIN, every corner | x = 0 to 0.75 | full scale reads 0.9·N; the count reaches N at x = 1/g = 0.83 with ideal parts |

In the linear mode at cap bcs every unit is 0.9 of its typical value, so Cr
is 2.162 pF while the sensor span stays 2.16 pF, and with the zero residue
ΔC/Cr exceeds 1 just below full scale. The 1024-cycle count is then over
range above x = 0.749 (ff_cold, model, R6), and COUNT reads 1023 with OVR set
between there and full scale. No trim code avoids this, since the window
between the dead zone and over range (1.5 fF) is narrower than a trim step.
The INL figure is taken over the codes below the onset of over range. The
LIN mode has no such limit, because its full scale is set by the Cα trim.

## 12 Over range and sensor faults

OVR is set when every counted decision of a conversion was 1, in either
mode. COUNT then reads N in the 64-cycle mode and 1023 in the 1024-cycle
mode. The next conversion after an over-range one is clean, because the
integrator is reset at every START.

An open or shorted sensor gives the readings below in one 64-cycle
conversion at tt (extracted, R2).

| Sensor | COUNT | OVR | Reading |
|---|---|---|---|
| open (SNS with its pad alone) | 0 | 0 | no sensor charge, so the net charge of every cycle is −Cc·Vr and every decision is 0 |
| shorted (EXC to SNS through 100 Ω) | 64 | 1 | every decision is 1, as for any ΔC above Cr |

In the 1024-cycle mode the same charges give COUNT = 0 for an open sensor
and COUNT = 1023 with OVR for a short. This follows from the charge balance
and the logic bench's over-range case, and was not run on transistors. A
trimmed part reads a zero count of 3 to 7 at zero pressure, so a 1024-cycle
COUNT of 0 marks a fault and not a pressure.

## 13 Operation at 2 MHz

The 64-cycle count holds ±1 with a 2 MHz clock at every corner (R8). The
counts at x = 0, 0.5 and 0.75 are the same as at 1 MHz at every corner but
one: at ss_cold and x = 0.5 the 2 MHz count is 18 against 17 at 1 MHz, on
either side of the ideal 17.37. The worst error is 0.73 count (ff_cold,
x = 0.5, at both clocks). The fractional counts below show how much of the
margin the faster clock uses. This row is a stretch goal of the
specification and gates nothing.

| Corner | Counts | Errors (counts) | Fractional counts at 2 MHz | Shift from 1 MHz at x = 0.75 |
|---|---|---|---|---|
| tt | 0, 19, 58 | 0.40, 0.58, 0.05 | 0.115, 19.326, 57.688 | +0.03 |
| ss_hot | 0, 17, 52 | 0.17, 0.63, 0.55 | −0.087, 17.431, 52.298 | +0.05 |
| ss_cold | 0, 18, 52 | 0.17, 0.37, 0.55 | 0.032, 17.821, 52.287 | −0.07 |
| ff_cold | 0, 21, 64 | 0.44, 0.73, 0.31 | 0.171, 21.474, 64.059 | +0.02 |

A1 must move 2·C(x)·Vr, 8.3 pC at x = 0.75, in each phase of about
235 ns. It is a class-AB current-mirror amplifier whose tail current rises
with the imbalance of its input pair, so it sources 117 µA and sinks
166 µA while it slews at ss_cold (156 and 220 µA at tt, six-cycle runs at
x = 0.75, R3), from a quiescent current of 99 µA at ss_cold and 135 µA at
tt. It then settles with a GBW·β of at least 7.9 MHz (ss_hot, R8) in the
transfer phase. The T switches are 9 µm wide so that T follows A1 within
the phase, and A2's integration loop crosses over at 5.3 to 9.0 MHz (R8),
against 6.5 to 11.3 MHz before the LIN circuits loaded it.
The supply current at 1 MHz is 327 µA at tt (R8).

The gate rail reaches its level about 8.5 µs after VDDA at ss_cold, so the
first START must come at least 8 µs after power-up at either clock; the
converter benches start their conversions there. Before the rail has
settled the T and reset switches are weak, and at 2 MHz the first cycles
of a conversion then lose charge.

The highest clock at which the 64-cycle count holds was measured by counts.
At 2 MHz it holds at x = 0, 0.5 and 0.75 at every corner (R8). One more
conversion at x = 0.75 and 2.5 MHz at each corner (R5) gave the counts
below, so the highest clock lies between 2 and 2.5 MHz at ss_hot and
ss_cold, and at tt it is 2.5 MHz or more at x = 0.75 with no margin left.
At ff_cold x = 0.75 is over range (ΔC above Cr at cap bcs), so that count
shows only that the loop still runs. No other x was run at 2.5 MHz.

| Corner | Count at 2.5 MHz, x = 0.75 | 64·ΔC/Cr | Error (counts) | Highest clock |
|---|---|---|---|---|
| tt | 57 | 57.98 | 0.98 | at least 2.5 MHz at x = 0.75 |
| ss_hot | 51 | 52.58 | 1.58 | 2 to 2.5 MHz |
| ss_cold | 50 | 52.58 | 2.58 | 2 to 2.5 MHz |
| ff_cold | 64, OVR | 64.34 | 0.34 | at least 2 MHz |

## 14 Layout

The integrator is drawn as one leaf cell of 332.6 by 389.0 µm by
`layout/integrator.py`: A2 with an interdigitated input pair, the T, TB,
reset and bottom-plate switches with their gate drivers and the LIN gating,
and an 8 by 8 array of 400 fF units in which Cr, Cc, Cα and Ci share one
centroid inside a ring of dummy units, with Ch and the 126 trim units of Cc
and Cα beside it. It passes DRC and LVS, and its extraction is the netlist
that every converter bench simulates, with each device's fingers merged and
couplings below 0.5 fF between nets other than S, T, TB, OUT, CIO and A2's
inner nodes moved to ground.

![Integrator layout](integrator_layout.png)

The control logic is placed and routed by the stock OpenROAD flow on
sg13g2_stdcell (`doc/flow.md`): 359 cells, of which 40 are flip-flops, in a
die 146.7 µm square. The whole-chip density and coverage rules of the
kit's DRC deck fire on a block of this size (15 markers), because the
stock flow cannot fill Activ or GatPoly. They are counted apart from the
violations and must be met by the fill of the chip that holds the block.

![Routed control logic](flow_layout.png)

## 15 Verification status

Every row of the specification and the project's own rows are judged by
`signoff run` in CI on a clean clone (R8). Items that are not met are listed
in `signoff/pending` with their reasons. In R8 both configurations ended in
SIGNOFF PASS: signoff/cdc.toml met all 25 rows and caught all 4 planted
faults, and signoff/integrator.toml passed DRC, LVS, extraction and its 2
rows. The planted LIN fault is CHa drawn with 1 unit; it missed lin_pressure
at every corner, from 5.39 % of full scale at ff_cold (where the Cα trim
saturates at code 63) to 8.99 % at ss_hot. In R6 the fault was CHa drawn
with 3 units, which the calibration of that commit rejected with no value,
so the faults check failed there. R8 took 3771 s, over the hour that the
plan allows; that item stays open in `signoff/pending`. The figures of R8
equal those of R6, on the same circuits.

## 16 Runs

The runs that made the figures of this datasheet are listed below. R1 to
R5 ran on the circuits before the LIN mode (CH split, TB switches, Cα and the
gate rail of 8899a96), and the figures taken from them say so where they
appear: A1's slew currents (R3), the highest clock (R5) and the open and
shorted sensor (R2). The table of section 6, the curves of section 8 and
the 2 MHz table come from R8 and the hand runs R9 and R10 on the final
circuits. No figure comes from R1 or R4 any longer; they are kept for the
record.

| Run | What was run | Commit |
|---|---|---|
| R1 | `bash .ci/run` in a fresh clone, with an empty HOME and CI=true: `signoff run` on signoff/cdc.toml and signoff/integrator.toml | 1306211, 3433 s of wall time and 443 core-minutes on 8 cores |
| R2 | `signoff sim signoff/cdc.toml supply --corner tt --at vdd=2.7,3.0,3.3,3.6`, `signoff sim signoff/cdc.toml zero_grid --corner tt` and `signoff sim signoff/cdc.toml sensor_faults --corner tt --at fault=1,2` | circuits of 1306211 |
| R3 | `signoff sim signoff/cdc.toml stretch --corner C --at fclk=2e6`, six cycles at x = 0.75, read by bench/scripts/phase_ends.py | A1 of 1306211; T switches 9 µm at ss_cold and ff_cold and 10 µm at tt and ss_hot, before the S trunk clearance of the layout |
| R4 | `signoff sim signoff/cdc.toml steps --corner tt --samples 20` | 7e0a98a |
| R5 | `make highest-clock`: `signoff sim signoff/cdc.toml conversion --corner C --at fclk=2.5e6 --at xpos=0.75`, one 64-cycle conversion at each corner | circuits of 1306211 |
| R6 | `bash .ci/run` in a fresh clone, with an empty HOME and CI=true: `signoff run` on signoff/cdc.toml and signoff/integrator.toml | 3486418, 3965 s of wall time and 516 core-minutes on 8 cores |
| R8 | `bash .ci/run` in a fresh clone beside a read-only copy of shared/, with an empty HOME and CI=true: `signoff run` on signoff/cdc.toml and signoff/integrator.toml, both SIGNOFF PASS | b7cf7d3 (the circuits of 3486418), 3771 s of wall time and 467 core-minutes on 8 cores |
| R9 | `make lin-counts`: `signoff sim signoff/cdc.toml conv64 --corner tt --at fclk=1e6 --at lin=1 --at xpos=0,0.5,0.75`, transistor counts and their model counts | circuits of 3486418 (run from 7d6ad9b) |
| R10 | `signoff sim signoff/cdc.toml supply --corner tt --at vdd=2.7,3.0,3.3,3.6` and `signoff sim signoff/cdc.toml zero_grid --corner tt`, read by `make datasheet-data` with R8 | circuits of 3486418 (run from 7d6ad9b) |
| R7 | `make lin-counts`: `signoff sim signoff/cdc.toml conv64 --corner tt --at fclk=1e6 --at lin=1 --at xpos=0,0.5,0.75`, transistor counts only | circuits of 4c0136b, before the gate rail of 8899a96 |
