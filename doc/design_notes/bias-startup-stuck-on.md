# Start-up branch left on in the running bias

## 1 Failure

The first cut of the bias drew 14.9 uA from each output at tt instead of 5 uA, and the start-up node su sat at 0.90 V while the core was running.

## 2 Cause

The pull-up of su was one 0.3u/10u PMOS with its gate on VSS, which carries more than 1 uA at 3.3 V. The pull-down XMS2 was 4u/2u against the 20u/2u of XMN1, so at the running n1 voltage it could sink only about 1 uA. XMS3 therefore stayed on and pulled the PMOS gates below their operating point.

## 3 Fix

The pull-up is now two 0.3u/10u PMOS in series (1.5 uA at tt), and XMS2 is a copy of XMN1, so it can sink the full 5 uA branch current. su falls to about 20 mV once the core conducts, and each output is 4.99 uA at tt. Without XMS3 the bench bench/startup.sp stays at zero current at ss_cold, which confirms that the start-up branch is what starts the core.
