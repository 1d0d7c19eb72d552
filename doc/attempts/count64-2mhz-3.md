# count64_2mhz, attempt 3: wider input pair for A1's settling

## Change

After attempts 1 and 2 A1 leaves its slew after 160 to 170 ns and then
settles too slowly for the 80 to 90 ns that remain. This attempt kept the balanced
folding of attempt 2 at a little less current (tail and sinks both 16 units
of A1's bias current) and doubled the width of the input pair, so that it
runs deeper in weak inversion with more gm for the same tail. The device
changes in circuit/ota_sh.sp are listed below.

| Device | Before | Attempt 3 |
|---|---|---|
| XMT (tail) | 100 µm, 10 fingers | 80 µm, 10 fingers |
| XMI1, XMI2 (input pair) | 120 µm, 12 fingers | 240 µm, 24 fingers |
| XMS1, XMS2 (sinks) | 67.5 µm, 9 fingers | 80 µm, 10 fingers |
| XMP1, XMP2, XMPC1, XMPC2 (PMOS mirror and cascodes) | 30 µm, 3 fingers | 72 µm, 8 fingers |

The same circuit with the input pair left at 120 µm was run beside it, to
separate the two changes.

## Runs

Every run was made in a scratch copy of the project whose circuits are those
of commit acbea04 with only circuit/ota_sh.sp changed. The stretch runs used
the deck of commit 7e9d716, and their figures were read by
scripts/phase_ends.py of commit 35417b0.

| Command | Corner | Circuit |
|---|---|---|
| `signoff sim signoff/cdc.toml stretch --corner ss_cold --at fclk=2e6` | ss_cold | attempt 3 |
| `signoff sim signoff/cdc.toml stretch --corner ss_cold --at fclk=2e6` | ss_cold | attempt 3 with the 120 µm pair |
| `signoff sim signoff/cdc.toml ota_sh_ac --corner tt` | tt | attempt 3 |

## Result

The table below gives the figures at ss_cold and 2 MHz, worst or mean over
cycles 2 to 6 of the stretch testbench at x = 0.75.

| Figure | Before | 120 µm pair | Attempt 3 |
|---|---|---|---|
| A1 output current, phi2 and phi1 (µA) | 28.4, 29.3 | 51.5, 51.6 | 53.3, 53.0 |
| slew time, phi2 and phi1 (ns) | 249, 249 | 160, 162 | 155, 160 |
| A1 charge error, worst (fC) | −2049 | −609 | −611 |
| A1 charge error, cycles 4 to 6 (fC) | −1611 to −1964 | −273 to −360 | −228 to −310 |
| net charge error, mean (fC) | −2594 | −831 | −779 |
| net charge error, cycles 4 to 6 (fC) | −2161 to −2295 | −407 to −624 | −351 to −565 |
| A1 supply current at tt, ota_sh_ac (µA) | 148.1 | | 172.3 |
| A1 open-loop gain and unity-gain frequency at tt, ota_sh_ac | 85.5 dB, 20.6 MHz | | 82.3 dB, 21.7 MHz |

The wider pair gained about 50 fC a phase. At the end of phi1, T is still
18 to 27 mV below VREF, where A2 and the phi1 T switch are settling the
charge that A1 delivered late, and A2 lies in the drawn integrator.

## Verdict

The row is not reached, so no 64-cycle conversion was run and the change was
not kept. The supply bench and loop_sh were not run for this attempt. Within
the supply limit A1's charge stays 230 to 360 fC short a phase at ss_cold and
2 MHz, against the few fC that the row needs, so the row is out of reach with
this architecture and current (design note "Stretch clock: 64-cycle count
at 2 MHz").
