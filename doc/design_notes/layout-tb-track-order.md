# Integrator layout: TB track beside S

## 1 Failure

The first drawing of the integrator with the TB switches passed DRC and LVS,
but `make extract` gave 1.45 fF between TB and S, against about 0.15 fF
from each of CRB, CCB and CAB. TB holds CHb's charge and joins S in every
phi1 except those of LIN decisions of 1, so a charge that it couples onto S
comes with the decisions and acts as an error of Calpha. TB must therefore
run beside neither S nor T.

## 2 Cause

The channels order their Metal3 tracks by the side from which each net is
reached, with only T held at the channel edge beside VSS. TB is reached from
above in the top channel and from below in the channel under the switch row
(the bottom bar of XMBVD), and in both channels the ordering put its track
directly beside the S track.

## 3 Fix

In every channel that holds TB, its track is placed at the T edge between
VSS and a quiet net (VREF, VDDA, OUT, CIO or IB, whichever the channel holds
first). Re-extracted at commit 9e0e74b, TB to S is 0.65 fF and TB to T has
no extracted capacitance. The remainder was not traced further.
