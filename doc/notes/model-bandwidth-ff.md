# Loop bandwidth over 40 MHz at ff

## What failed

The model bench at ff printed bandwidth_640 of 38.6 to 44.7 MHz over the seven bands that cover 640 MHz,
and bandwidth_320 of 27.7 to 31.4 MHz, against 40 and 30 MHz. At ss the same rows read 9.9 to 16.3 and
8.8 to 10.7 MHz, so the two corners sat at opposite ends of both rows.

## Cause

The switched filter of R29 was sized from first-order estimates, which left out three things.

- The filter measures 0.28 pF at ff against 0.37 pF at ss.
- The line's delay does not follow 1/Ib exactly. The relative sensitivity of the delay to the bias
  current, (dT/T)/(dIb/Ib), runs from 0.45 at ss and 1.3 V to 1.5 at ff and 0.8 V, so α falls up the
  window at ss (0.108 in band 0 at 0.93 V, 0.071 in band 2 at 1.21 V) and is highest low in the window
  at ff (0.309 in band 0 at 0.97 V).
- The bias pole (4 to 7 ns, R23) makes the simulated closed-loop response peak, so its -3 dB point lands
  19% (ff) to 40% (ss) above the first-order figure.

Together α spreads about 4.4:1 from ss band 2 to ff band 0, while the 640 MHz row allows 5:1. The
spread fits, but the gain was centred too high.

## Fix

We scaled the whole filter by 1.17 (six plates of 120 fF instead of 103 fF), which lowers α by the same
factor in both modes and leaves the pump ratio alone. The factor came from rerunning the model on the
block files of the three corners with the filter scaled (`maadll_bench model --params FILE`), and was
chosen to split the margin between ss band 2 and ff band 0.

| corner | filter, full / half rate (pF) | bandwidth_640 (MHz) | bandwidth_320 (MHz) |
|---|---|---|---|
| tt | 0.381 / 0.735 | 18.9 to 23.9 | 12.8 to 14.9 |
| ss | 0.434 / 0.839 | 8.15 to 13.9 | 7.17 to 8.76 |
| ff | 0.331 / 0.639 | 33.9 to 39.6 | 23.3 to 26.8 |

These are `signoff sim signoff/maadll.toml model --corner tt` (and ss, ff) on the enlarged filter, from
the model fitted to the schematic. Both rows are met, but by 2% at ss and 1% at ff. The drawn line will
add wiring capacitance and move the lock points up the window, where α is lowest at ss, so the 640 MHz
row has to be run again on the extracted line. A wider margin needs the delay's sensitivity to follow
1/Ib more closely at the top of the window at ss, which is a change to the line cells.

## Again after the tap_mux rework

The reworked tap_mux no longer loads vbn and vbp, and the line-delay deck of the model bench lost that load
with it. The line's gain rose a little, and in the clean-clone CI run of that revision band 0 at ff came to
40.05 MHz, just over the row. The filter plates went from 7.65 to 7.67 um square (0.5% more capacitance in
both modes), which centres the spread again.

| corner | bandwidth_640 (MHz) | bandwidth_320 (MHz) | run |
|---|---|---|---|
| ss | 8.04 to 13.8 | 7.07 to 8.64 | build/lead/model_c767_ss |
| ff | 33.9 to 39.9 | 23.1 to 26.8 | build/lead/model_c767_ff |

These are the model bench on the schematic (`signoff sim signoff/maadll.toml model --corner ss`, and ff).
The margins are now 0.5% at ss and 0.3% at ff, so the spread of the loop gain over the corners, not the
filter, is what must change next.
