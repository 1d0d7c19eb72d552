# Logic bench: edge count of the restarted conversion

## 1 Failure

The first run of start_held_second_sequence failed with DONE 66 edges after
START, where the logic had in fact taken 65.

## 2 Cause

The bench adds the edges that it waited before calling its DONE wait. For
the conversion that the held START restarts, it counted the restart edge
itself as one of those edges and added 11 in place of 10.

## 3 Fix

The bench adds 10, and the comment on the DONE wait says that a caller adds
the edges it waited itself.
