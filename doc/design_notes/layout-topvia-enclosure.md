# Integrator layout: TopVia1 enclosure at the dummy ties

## Failure

DRC reported 168 TV1.d violations (TopMetal1 enclosure of TopVia1 below
0.42 um) at the ring of dummy capacitors.

## Cause

Each ring dummy ties its top plate to its bottom plate through TopVia1 on a
2 um pad beside the MIM. The vias filled the pad with an inset of 0.1 um,
which meets the Metal5 enclosure but not the 0.42 um that TopMetal1 needs.

## Fix

The vias keep 0.45 um from the pad's edge, which leaves one TopVia1 a tie.
