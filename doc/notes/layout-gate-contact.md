# Layout: gate contacts 5 nm off centre on single 0.13 um fingers

## Symptom

The kit's DRC deck reported 22 violations of Cnt.d (poly enclosure of a contact, 0.07 um) on the
comparator, at the gate bars of the 0.13 um devices drawn with one finger.

## Cause

`MosSlot` widens a gate bar narrower than a contact to 0.3 um about the finger's centre, and
places the contact at the bar's centre snapped to 10 nm. The kit's PCell centres a 0.13 um
finger on an odd 5 nm, so the contact moved 5 nm towards one end and kept 65 nm of poly there.
The OTA has no such finger.

## Fix

`GridSlot`, at the end of `layout/draw.py`, draws the gate bar and its Metal1 a second time
about the snapped contact, so the contact keeps 70 nm on both sides. `MosSlot` itself is
unchanged, so the OTA draws the same GDS. The comparator passes DRC since.
