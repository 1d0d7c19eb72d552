# count64_2mhz, attempt 2: the whole supply margin in A1

## Change

Attempt 1 left about 9 µA of the supply limit unused. This attempt spent it
in A1 to learn how far current alone carries the 2 MHz case. The sinks were
raised to 16.5 units of A1's bias current and the tail to 16 units, with the
PMOS mirror and cascodes widened to keep their current density. The device
changes in circuit/ota_sh.sp are listed below.

| Device | Before | Attempt 2 |
|---|---|---|
| XMT (tail) | 100 µm, 10 fingers | 80 µm, 10 fingers |
| XMS1, XMS2 (sinks) | 67.5 µm, 9 fingers | 82.5 µm, 11 fingers |
| XMP1, XMP2, XMPC1, XMPC2 (PMOS mirror and cascodes) | 30 µm, 3 fingers | 75 µm, 8 fingers |

## Runs

Both runs were made in a scratch copy of the project whose circuits are
those of commit acbea04 with only circuit/ota_sh.sp changed. The stretch run
used the deck of commit 7e9d716, and its figures were read by
scripts/phase_ends.py of commit 35417b0.

| Command | Corner |
|---|---|
| `signoff sim signoff/cdc.toml stretch --corner ss_cold --at fclk=2e6` | ss_cold |
| `signoff sim signoff/cdc.toml ota_sh_ac --corner tt` | tt |

## Result

The table below compares the attempt with attempt 1 and with the circuit of
commit acbea04. Charges are the worst or the mean over cycles 2 to 6 of the
stretch testbench at x = 0.75, ss_cold and 2 MHz.

| Figure | Before | Attempt 1 | Attempt 2 |
|---|---|---|---|
| A1 output current, phi2 and phi1 (µA) | 28.4, 29.3 | 48.5, 48.7 | 51.6, 51.7 |
| slew time, phi2 and phi1 (ns) | 249, 249 | 168, 172 | 159, 165 |
| A1 charge error, worst (fC) | −2049 | −657 | −604 |
| A1 charge error, cycles 4 to 6 (fC) | −1611 to −1964 | −324 to −412 | −270 to −358 |
| net charge error, mean (fC) | −2594 | −907 | −826 |
| net charge error, cycles 4 to 6 (fC) | −2161 to −2295 | −446 to −718 | −403 to −620 |
| A1 supply current at tt, ota_sh_ac (µA) | 148.1 | 172.2 | 177.1 |

The last 5 µA bought about 50 fC a phase. With the supply bench at 316.86 µA
before the change, the ota_sh_ac figure puts the converter near 346 µA at
tt, within 4 µA of the limit.

## Verdict

The row is not reached, so no 64-cycle conversion was run and the change was
not kept. The supply bench and loop_sh were not run for this attempt.
