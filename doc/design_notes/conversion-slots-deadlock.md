# Conversion places held while waiting for the next place

## 1 Failure

The first cut of the conversion places (bench/scripts/slots.py) took a
place in `Conversion.start` and gave it back in `Conversion.wait`. conv64
starts its three conversions before it waits for any of them, so a run
whose third conversion waited for a place kept the places of its first two
after their ngspice had ended. A check with one place and three small decks
(written for the check and not kept) hung at the second start. With nine
places and nine conv64 runs, each holding one place and waiting for a
second, the whole CI could have stopped until conv64's 90-minute limit.

## 2 Fix

Each conversion runs in a thread of its own, which takes a place, starts
ngspice, waits for it and gives the place back at once, whatever the other
conversions do. `Conversion.stop` sets an event that ends a wait for a
place, and a stopped conversion does not start ngspice once it holds one.
Tests: tests/test_slots.py (three conversions through one place, a stopped
conversion that never starts, a place freed when its holder is killed). CI
run R8 ran the 25 conversions in three rounds of nine, nine and seven.
