# Retiming latch: hold measure against the wrong edge

## 1 Symptom

The first retime_tb printed q_next_ns = 511.6 at tt, which looked like an output that moved half a cycle late.

## 2 Cause

The measure took the time from the fall of P2 at the start of phase 1 to the fall of Q. The enable fell in phase 1 as intended and Q held it until the next phase 2, so the latch was correct and the reference edge was wrong.

## 3 Fix

q_next_ns is now taken from the next rise of P2 to the fall of Q. It reads 0.3 to 0.8 ns, and a negative value would show that a phase-1 change leaked through.
