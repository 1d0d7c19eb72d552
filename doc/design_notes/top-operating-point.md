# Top level: no operating point

## Failure

The first conv64 run stopped before the transient: "Transient op failed,
timestep too small". The whole converter holds several bistable circuits
(comparator latch, SR latch, retiming latches, level shifters) and switched
capacitor nodes that float at DC, so the operating-point solver found no
solution from all-zero starting values.

## Fix

The converter benches start from zero with `uic` and ramp VDDA, VDDD and VREF
over 1 us, as at power-on. RST_N is held low until at least 5 us, and START
comes three cycles after its release. The bias start-up is then exercised in
every conversion bench as well.
