# Gate rail

## 1 Design

RAIL is VREF plus the gate-source voltage of a replica of the integrated-charge switches. The replica (three 0.3u/0.45u NMOS in series, body on VSS, source on VREF) is fed with half of the IB current by XMPR, and a 4 pF cap_cmim decouples RAIL. Because RAIL follows VREF and the switch threshold, the overdrive of the T switches and the A1 reset switch, and with it their injected charge, does not follow VDDA.

The replica current (2.5 uA at tt) flows into VREF. Through the 100 ohm source of the testbench this lifts VREF by 0.25 mV, which is common to every block.

## 2 Ports

The block has the following ports.

| Port | Direction | Description |
|---|---|---|
| VREF | input | 1.0 V reference, sinks the replica current |
| RAIL | output | gate high level for the switch drivers |
| IB | input | 5 uA bias current, sunk by the bias block |
| VDDA, VSS | supply | 2.7 to 3.6 V |

## 3 Rail voltage and current

The values below come from `signoff sim signoff/cdc.toml ota_sh_ac --corner CORNER --at vdd=2.7,3.6`, which holds one gate rail on the bias block. RAIL must stay below VDDA - 0.3 V (2.4 V) at 2.7 V.

| Corner | RAIL at 2.7 V (V) | RAIL at 3.6 V (V) | Current at the corner supply (uA) |
|---|---|---|---|
| tt, 27 C | 2.191 | 2.194 | 7.49 |
| ss_hot, 125 C | 2.333 | 2.337 | 8.33 |
| ss_cold, -40 C | 2.207 | 2.209 | 5.57 |
| ff_cold, -40 C | 2.071 | 2.074 | 7.28 |

## 4 Current budget

The block draws 7.5 uA at tt against a budget of 5 uA. The 5 uA of the IB diode alone fills the budget, so any replica branch exceeds it. The bias block stays 3.5 uA under its own 20 uA, so the two blocks together (24 uA) remain within their combined 25 uA.
