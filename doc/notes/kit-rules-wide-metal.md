# Kit rules: the gap between two wide lines went unseen

## Symptom

The first cut of `scripts/kit_rules.py` found a 0.2 um Metal2 gap beside a 0.5 um line when the other line was 0.2 um wide, and found nothing when both lines were 0.5 um wide. Its tests for M1.f and TM2.bR, which draw two wide lines, failed the same way.

## Cause

The script copied the way the kit's DRC deck writes M1.e, M1.f, Mn.e, Mn.f and TM2.bR: a separation check of the metal against its own wide part (the metal opened by half the width limit). A wide line is then in both inputs. Its edge in the metal input lies exactly on its edge in the wide input, and with shielding on, that edge shields the gap from the line across it. Each of the two gaps is hidden from one side, so both disappear. Without shielding the check would measure through a narrow line lying between two others.

The kit's deck has the same gap. Run by hand on a test layout (`klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc -rd run_mode=flat -rd threads=1 -rd no_recommended=false`, with input, topcell and report), it reported M1.e, M2.e, M1.f and TM2.bR beside a narrow line and nothing between two wide lines at the same space.

## Fix

The script now takes every gap under the limit from a shielded space check on the whole metal layer, which sees a gap once whatever the widths, and keeps those where one side lies on a wide line over a parallel run above the limit. `tests/layout/test_kit_rules.py` draws two wide lines for Metal2, the 10 um class and TopMetal2.
