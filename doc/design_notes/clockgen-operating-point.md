# Clock generator: operating point and gap at ff_cold

## 1 Operating point

The first tt run of clockgen_tb stopped before the transient, because gmin stepping, source stepping and the transient operating point all failed, with every node of the level shifter and clock generator reading NaN. The other three corners converged. The cross-coupled NOR pair of the clock generator and the cross-coupled pair of the level shifter each have more than one state, and nothing told the solver which one to take.

Every bench that contains clockgen or levelshift_up now places a `.nodeset` for the CLK-low state (level shifter X low and XB high, LATE1 low and LATE2 high). A deck that instantiates these blocks at a higher level is expected to need the same hint.

## 2 Gap at ff_cold

With 48 fF delay capacitors the non-overlap gap at ff_cold was 5.37 ns and the early-phase lead 2.98 ns, too close to the 5 ns and 2 ns limits. The four delay capacitors were raised to 72 fF, which gave 7.0 ns and 3.9 ns at ff_cold. The slow corners gain delay in proportion (22 ns gap at ss_hot), which costs nothing at 1 MHz.
