# Integrator layout: Metal1 notches at the bar vias

## Failure

The first DRC run of the drawn integrator (`signoff run
signoff/integrator.toml --only drc`) reported 178 M1.b violations (Metal1
space or notch below 0.18 um) at the source and drain bars.

## Cause

Each Via1 was drawn with a 0.31 um square Metal1 pad, and the bars are
0.30 um high. The pad stood 5 nm proud of the bar on both sides, and next to
the strip that joins the bar this left notches a few nanometres wide.

## Fix

Vias on a bar, a tap strip or a channel track are drawn without pads. The
bar, the 0.26 um Metal2 stub and the 0.30 um Metal3 track enclose the 0.19 um
via by the kit's margins on their own.
