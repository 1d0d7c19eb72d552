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

RESULTS_TABLE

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

CPU_TIME
