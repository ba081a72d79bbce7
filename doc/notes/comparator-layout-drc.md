# Comparator layout DRC and LVS

## Problem

The first layouts drawn by layout/ht_comparator.tcl failed DRC and LVS (`signoff run signoff/ht_comparator.toml --only drc,lvs`):

| Check | Count | Where |
|---|---|---|
| licon.2, contact spacing | 87 | guard ring sides shared by two abutted devices |
| met1.6, metal 1 area | 44 (KLayout), 132 (Magic) | gate contacts of minimum length with no wire on them |
| met4.4a, metal 4 area | 3 | a spine that reached one track only |
| LVS | inp shorted to inn, outp to outn | mirror pairs sharing a track that their spines extended into each other |
| LVS | 48 pfet_01v8 and 48 nets in the layout against 40 | interleaved gate contacts of the mirrored trim devices joined on the wrong fingers |

## Cause

Each device of the kit's generator has its own guard ring. Two devices abutted on one ring side place their tap contacts along it at different offsets, closer than the 0.17 um licon spacing. A gate contact of a 0.15 um device is 0.29 by 0.23 um of metal 1, below the 0.083 um² minimum area, so the contact that the generator draws on the unused side fails alone. A device mirrored only in the script's coordinates keeps its gate contacts on the generator's fingers, which for interleaved contacts are not the mirrored ones.

## Fix

- Abutted devices are drawn with glc 0 and grc 0, so shared ring sides carry no contacts. The top and bottom sides keep theirs.
- Every device of one finger, or of fingers of 0.26 um or more, gets its gate contacts on the gate side only (topc or botc), so no unused contact remains. Such a device sits off the centre of its ring, which the script's geometry follows.
- A mirror pair shares a track only where the two extents, spines included, are 0.4 um apart or more.
- A spine must reach two tracks, and the script stops with an error otherwise.
- Left-side devices are placed with the orientation h, so the cell itself is mirrored.

The final layout has no violation in the KLayout deck or in Magic's full rules, and LVS matches 61 devices and 13 ports.

## Contacts at the ring line after the resize

When the trim units were first drawn at L = 0.35 µm, the kit's deck reported 122 ct.2 violations (mcon spacing, 244 in Magic's rules), one at each junction of two abutted units and one at the centre of each input pair row. The contact row that the generator places on a ring's line side (viagt or viagb at 100 %) reaches the corner of the ring for some ring widths, so two abutted rings put their end contacts 0.17 µm apart. The script now draws that row 0.02 µm short of each end, which keeps the end contacts of two rings at least 0.21 µm apart for every width. The layout then had no violation in either deck.

A later size of the trim capacitor (W = 0.84 µm against a 0.42 µm switch) gave 62 m1.2 violations, all at the plate links. The link's via on the capacitor took the capacitor's length for its width, so it sat 0.35 µm inside the strip and left a 0.085 µm notch against the bar that shorts the unit. The script reads the width now.
