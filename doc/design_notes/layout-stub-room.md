# Integrator layout: no room for a channel stub

## Failure

The first full run of `layout/integrator.py` stopped with "no room for a stub
of VDDA" and, once the gap between devices was widened from 1.2 to 2.0 um,
with "no room for a stub of VSS" in the channel under the OTA NMOS row.

## Cause

Every bar of a device leaves for its channel on a Metal2 stub, and the stubs
of one channel were first kept at distinct x over the whole channel. Two rows
of ng = 1 devices face each channel, so the narrow gate, drain and source
bars of the two rows often overlap in x and every position of a bar was
taken. Later, with the S track held to the bottom edge of every channel,
the stubs of S from the switch row crossed the whole channel below it and
blocked the bars of the gate row.

## Fix

A stub now claims its x only over the height that it spans, nets reached
mostly from below take the low tracks and those reached from above the high
ones, and the narrowest bars choose first. Only T is held to an edge, the
one on the side of most of its pins, with VSS beside it. The gap between devices is
2.0 um and each source or drain bar reaches 0.7 um past its last strip.
