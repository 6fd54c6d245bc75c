# Channel-select stage OTA

`ota_cs` keeps the `ota` cell's topology and device order, the quarter-area pair and its 60 uA
tail. Its second stage runs 22 uA a side (21 units of the vbo line into XM5 at 84/6 um), with
1.5 pF of Cc and a 10 kohm Rz. It has a common-mode loop of its own. Half of each first-stage
load hangs on the CMFB share (XM3C at 3.67 times the error amplifier's diode, l = 5 um), and the
bulk-driven error amplifier is four times wider than the ota cell's. The cross-coupled pair is
2.4 um wide, which takes back most of the gain that the larger share's gds costs. `bias_cs` is
unchanged.

## Results

All with CSEN high on a 68.2 kohm network that was later dropped (note on the chain's noise with
CSEN high), with the extracted `ota` and `trim_dac` as in CI. The stage as kept, on the 100 kohm
network, is in the design review's runs.

| Corner | OUTS CM, mV | CM over 10 samples, mV | Chain gain, dB | Chain corner, kHz | Rejection, dB | PM dm, deg | PM cm, deg |
|---|---|---|---|---|---|---|---|
| typical | -6.1 | -10.2 to +14.5 | 20.36 | 251.3 | 35.72 | 65.4 | 56.1 |
| slow_cold | -3.7 | -8.0 to +16.7 | 20.55 | 208.5 | 40.46 | 67.1 | 58.7 |
| fast_hot | -5.1 | -8.8 to +16.1 | 19.58 | 307.2 | 30.60 | 66.3 | 53.3 |
| fast_hot at 0.75 V | -2.1 | not run | 19.47 | 305.4 | 30.64 | 67.3 | 53.8 |

The stage and `bias_cs` draw 122.0 uA from VDDA at typical with CSEN high (VDDA 298.8 uA in
all) and 1.04 uA with CSEN low. The chain's noise at ss, 0.75 V, 85 C, wcs is 59.61 uVrms,
against 59.59 with the first cut, and 51.68, 52.19 and 54.15 uVrms at the three corners.

## Why OUTS spreads

The first cut sat 32 to 45 mV above VDDA/2 and its ten samples at typical spread from -20 to
+68 mV. A current error at XP and XN moves OUTS by 2/(r gm_bE), where r is the share's ratio to
the diode and gm_bE the error amplifier's bulk transconductance. An injected 0.1 uA a side
confirms it: 87 mV per uA with the ota cell's CMFB, 41 mV per uA with the wider error amplifier
and the larger share. We found the sources by running the ten samples with mismatch left on one
group of devices at a time (mm_ok=0 on every other MOS instance):

| Group, first cut at typical | Sigma of OUTS CM, mV |
|---|---|
| XML1 and XML2, the vbl line's two PMOS units | 17.8 |
| XME, XMD1, XMD2 and the CMFB shares | 10.8 |
| XMT and the pair | 8.1 |
| XML3 and XML4 | 4.0 |
| XME1 and XME2 | 3.8 |
| second stage with `bias_cs`'s vbn copy | 3.3 |
| every device | 27.6 |

So the error amplifier's own offset is small. The large term is the 8 um2 PMOS units that copy
vbp into the vbl line, because the fixed loads multiply their error twentyfold. Halving the fixed
share and raising r gm_bE cut both that term and the rest, and the spread fell to a sigma of
about 8.3 mV.

## Attempts

| Change | Result | Cause and next step |
|---|---|---|
| second stage at 21 units, XM5 56/4 um | 121.7 uA, OUTS +43.5 mV, sigma 27.5 mV, PM dm 60.8 at typical | current met, common mode not |
| error amplifier 32/2 um, XM3 15 units, XM3C 60/6 um (r 3.75) | sigma 11.7 mV, PM cm 48.0 at typical and 46.7 at fast_hot | the CMFB node (XMD1 with the shares' gates) put a pole near 2 MHz, 30 degrees at the 1.27 MHz crossover |
| shares at l = 4 um, Cc 1.5 pF, Rz 10 kohm | PM cm 64 to 70, PM dm 76 to 78, but the stage's loop gain at fast_hot fell from 74 to 48 | the larger, shorter share's gds and the lower second-stage current; XM5 longer and XM9 wider next |
| XM5 at 112/8 um | PM dm 60 to 61 | dropped; 84/6 um gives 67 to 69 degrees and most of the gain |
| 68.2 kohm network, shares at l = 4 um | chain noise 59.71 uVrms at ss, 0.75 V, 85 C, wcs | the share's flicker at 264 um2; l = 5 um brings 59.61 and costs about 6 degrees of PM cm |

The first three rows ran on the 100 kohm network. The ratio 33 to 9 centres OUTS between the
whole-finger steps of 29 and 30 to 8, which sat 20 mV apart. The cross-coupled pair at 2.4 um
leaves 5.4 uS of net conductance at XP at slow_cold, against 3.9 uS on the first cut, so it sits
further from latching than the cut did.

## Runs

    signoff sim signoff/giebra.toml ac --corner typical,slow_cold,fast_hot --at csen=1 --samples 10 --out build/h1/ac2s -j 3
    signoff sim signoff/giebra.toml ac --corner fast_hot --at csen=1 --at vdd=0.75 --samples 0 --out build/h1/ac2lv -j 3
    signoff sim signoff/giebra.toml loop_select --corner typical,slow_cold,fast_hot --samples 0 --out build/h1/ls2 -j 3
    signoff sim signoff/giebra.toml loop_select --corner fast_hot --at vdd=0.75 --samples 0 --out build/h1/ls2lv -j 3
    signoff sim signoff/giebra.toml noise --corner typical,slow_cold,fast_hot --at csen=1 --samples 0 --out build/h1/nz2 -j 3

The first cut's figures come from the same commands run before the change. The attempts, the
currents and the mismatch split ran by hand on these runs' decks (on earlier runs for the
100 kohm rows) with the candidate `ota_cs` pasted in, from the run folder with
`SPICE_USERINIT_DIR=<run>/spice PDK=ihp-sg13g2 ngspice -b`. The currents come from an `op` with the stage's VDDA pin fed through
a 0 V source. The loop at ff, 0.75 V, 85 C needed source stepping for its operating point and took
about 14 minutes.
