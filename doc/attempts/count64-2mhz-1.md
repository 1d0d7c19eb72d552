# count64_2mhz, attempt 1: folding sinks above the tail

## Change

A1's folding sinks were raised from 13.5 to 16 units of its bias current and
its tail lowered from 20 to 15 units, so that the sink on the conducting side
can take the whole tail while the input pair is driven hard. Before, each
sink carried less than the tail, and A1's output current while slewing was
2·Isink − Itail (design note "Stretch clock: 64-cycle count at 2 MHz").
The device changes in circuit/ota_sh.sp are listed below.

| Device | Before | Attempt 1 |
|---|---|---|
| XMT (tail) | 100 µm, 10 fingers | 75 µm, 10 fingers |
| XMS1, XMS2 (sinks) | 67.5 µm, 9 fingers | 80 µm, 10 fingers |
| XMP1, XMP2, XMPC1, XMPC2 (PMOS mirror and cascodes) | 30 µm, 3 fingers | 72 µm, 8 fingers, for the same current density |

## Runs

Every run was made in a scratch copy of the project whose circuits are those
of commit acbea04 with only circuit/ota_sh.sp changed. The stretch runs used
the deck of commit 7e9d716, and their figures were read by
scripts/phase_ends.py of commit 35417b0.

| Command | Corner |
|---|---|
| `signoff sim signoff/cdc.toml stretch --corner ss_cold --at fclk=2e6` | ss_cold |
| `signoff sim signoff/cdc.toml stretch --corner ss_cold --at fclk=1e6` | ss_cold |
| `signoff sim signoff/cdc.toml stretch --corner tt --at fclk=2e6` | tt |
| `signoff sim signoff/cdc.toml ota_sh_ac --corner tt`, then `--corner ss_cold` | tt, ss_cold |
| `signoff sim signoff/cdc.toml loop_sh --corner ss_cold` | ss_cold |

## Result

The table below compares the attempt with the circuit of commit acbea04.
Charges are the worst or the mean over cycles 2 to 6 of the stretch
testbench at x = 0.75.

| Figure | Before | Attempt 1 |
|---|---|---|
| ss_cold, 2 MHz: A1 output current, phi2 and phi1 (µA) | 28.4, 29.3 | 48.5, 48.7 |
| ss_cold, 2 MHz: slew time, phi2 and phi1 (ns) | 249, 249 | 168, 172 |
| ss_cold, 2 MHz: A1 charge error, worst (fC) | −2049 | −657 |
| ss_cold, 2 MHz: A1 charge error, cycles 4 to 6 (fC) | −1611 to −1964 | −324 to −412 |
| ss_cold, 2 MHz: net charge error, mean (fC) | −2594 | −907 |
| ss_cold, 1 MHz: A1 charge error, worst (fC) | −3.7 | −2.1 |
| ss_cold, 1 MHz: net charge error, mean (fC) | −12.5 | −8.3 |
| tt, 2 MHz: A1 charge error, worst (fC) | −206 | −125 |
| tt, 2 MHz: net charge error, mean (fC) | −331 | −177 |
| A1 supply current at tt, ota_sh_ac (µA) | 148.1 | 172.2 |
| A1 open-loop gain at tt and ss_cold (dB) | 85.5, 84.7 | 80.3, 78.8 |
| A1 least phase margin, loop_sh at ss_cold (deg) | 77.7 | 82.2 |

At ss_cold and 2 MHz the decisions alternate again, but A1 still falls 324
to 412 fC short of C(x)·Vr in every phase of cycles 4 to 6, and the net
error of a cycle is 446 to 718 fC. A1 now leaves its slew after about 170 ns
and then settles with a time constant near 48 ns (fitted by hand to SNS over
the last 75 ns of phi2), too slow for the 80 ns that remain.

## Verdict

The row is not reached, so no 64-cycle conversion was run and the change was
not kept. The supply bench was not run. The ota_sh_ac figures put the
converter near 341 µA at tt (316.86 + 24.1). The 1 MHz case at ss_cold
improves, but that alone does not pay for 24 µA.
