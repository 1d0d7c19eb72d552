# Loop bench lost its operating point at ff_cold

## 1 Failure

During sizing of A2, bench/loop_int.sp at ff_cold ended with "Transient op failed, timestep too small". Every node voltage was nan, and all measures returned zero.

## 2 Cause

The deck holds four copies of bias, gate rail and A2. Gmin stepping, source stepping and the transient operating point all failed to bring the beta-multiplier cores to their running state together, and the zero-current state of the cores has no valid neighbourhood in the hv MOS models at -40 C.

## 3 Fix

Each copy gets .nodeset hints for the bias core (p one PMOS Vsg below VDDA, n1, n3, vcn and the start-up node su). The same hints are used in bench/loop_sh.sp and in the two open-loop benches. With them every bench converges at all four corners. The hints only seed the Newton iteration, so the start-up behaviour is still judged in bench/startup.sp, where the running copy is the only one that uses them.
