# Bias reference

## 1 Design

The bias block is a beta multiplier. XMN1 and XMN2 (K = 4) run at gm/ID of 14 and 21, and the drop across the rppd resistor XR1 (1u x 48u, about 12.5 kohm) sets 5 uA in each branch at tt. Near weak inversion the current is mostly PTAT over the resistor, so it loses about a quarter of its value at -40 C rather than the third that a strong-inversion core loses. XMN2C keeps the drain of XMN2 at the level of XMN1 over the supply range.

A third branch (XMP3) feeds a stacked diode (XMN3 and XMN3C). XMN3 is the reference of the four output sinks, and the cascode gate vcn holds every sink at the drain voltage of XMN3. Each output sinks 5 uA from its consumer's PMOS diode, and the sink needs about 1.1 V at its pin.

The start-up pull-up (XMS1A and XMS1B, two 0.3u/10u PMOS in series) raises su while n1 is low, and XMS3 then pulls the PMOS gates down. Once the core conducts, XMS2 pulls su to about 20 mV.

## 2 Ports

The block has the following ports.

| Port | Direction | Description |
|---|---|---|
| VDDA, VSS | supply | 2.7 to 3.6 V |
| IB_SH | sink | bias of A1 |
| IB_INT | sink | bias of A2 |
| IB_CMP | sink | bias of the comparator |
| IB_GR | sink | bias of the gate rail |

## 3 Output current

Every output carries the same current. The values below are the IB_SH current of bench/startup.sp at each corner, from `signoff sim signoff/cdc.toml startup --corner CORNER`. The supply columns come from `signoff sim signoff/cdc.toml ota_sh_ac --corner CORNER --at vdd=2.7,3.6`, which reads the current in the A1 diode.

| Corner | Output at corner supply (uA) | at 2.7 V (uA) | at 3.6 V (uA) |
|---|---|---|---|
| tt, 27 C | 4.99 | 4.96 | 5.00 |
| ss_hot, 125 C | 5.56 | 5.56 | 5.60 |
| ss_cold, -40 C | 3.72 | 3.72 | 3.75 |
| ff_cold, -40 C | 4.85 | 4.80 | 4.85 |

The block draws 16.5 uA from VDDA at tt for its own three branches and the start-up pull-up (1.5 uA). The output currents are counted in the budgets of the consumers. This figure comes from a scratch ngspice operating point with four PMOS diode loads, not from a project bench.

## 4 Start-up

bench/startup.sp ramps VDDA from 0 to the corner supply in 10 us and in 10 ms, with a third copy on a steady supply as the reference. At every corner the IB_SH current is within 5 % of the running copy before VDDA reaches 90 % of its final value, so time_us is 0 for both ramps. The current enters the 5 % band at VDDA = 1.8 V (ff_cold) to 2.0 V (ss_cold). With XMS3 removed the core stays at zero current and both ramps print nan, which shows that the bench catches a bias that does not start.
