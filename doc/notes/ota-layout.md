# OTA layout

The OTA core with its CMFB is drawn by `layout/ota.py` (`make layout`), which writes
`build/gds/ota.gds`. The script reads every device's size from `cells/ota.spice` by instance
name, places the kit's PCells one at a time and wires them on fixed tracks. A resize of the
schematic therefore redraws the core without any edit to the script. The script stops with an
error when the netlist holds an element that the floorplan does not place, when the floorplan
names one that the netlist lacks, and when a finger does not divide evenly.

![OTA core](../plots/ota_layout.png)

The picture comes from `klayout -zz -r scripts/plot_layout.py` after `make layout`.

## Floorplan

The rows, from the bottom up:

| Row | Devices |
|---|---|
| load arrays | XM3 and XM4 finger by finger, then XM3C and XM4C, a shorted dummy at each end of every row |
| second stage | XM5, XM9, XM10, XM6, XMD1, XMD2 |
| bias lines | XML3, XML4, XMB1, XMB2 |
| VDDA well | XM7, XM8, XMB3, XMB4, XML1, XML2 |
| VDDA well | XMT, XME |
| quad, lower | XM2B (INN), XM1B (INP), XME1 (SENC), XME2 (VOCM), each in its own well |
| quad, upper | XM1A (INP), XM2A (INN), each in its own well |
| passives | XCC1, XCS1, XCS2, XCC2, XRZ1, XRZ2 |
| sense resistors | XRS1, then XRS2 |

Every NMOS row sits on a ptap row and every well has an ntap row, with a second tie row above when
a row is taller than 15 um, so no active area lies more than 20 um from its tie (LU.a, LU.b).
The four input wells form the common-centroid quad, and each well's tap is its input.

Each device's source, gate and drain leave on Metal3 at the left, middle and right of the device,
up to one Metal4 track for each net in the channel above the row. A Metal3 spine for each net at
the right edge joins its tracks, and the ports are labelled on the spines. The two sides of the
differential path take the two ends of every channel (see the note "OTA layout: the first-stage
outputs carried 300 fF of coupling to each other").

## Wells

Magic gives no n-well capacitance to the substrate, so the `ddnwpsub` diodes in `giebra_core`
stand for the drawn wells. The sizes below are from `make layout`.

| Well | Net | Size | Area |
|---|---|---|---|
| XM1A, XM1B, each | INP | 44.70 x 40.52 um | 1811 um2 |
| XM2A, XM2B, each | INN | 44.70 x 40.52 um | 1811 um2 |
| XME1 | SENC | 7.56 x 8.64 um | 65 um2 |
| XME2 | VOCM | 7.56 x 8.64 um | 65 um2 |

`giebra_core` carries one diode per well with these sides.

## Results

`signoff run signoff/ota.toml` passes DRC, LVS and extraction, and the row below. The row's
bench, `benches/ota_open_loop.sp`, loads each output with 2 pF, all of Cf and R2, and sets the
channel's operating point through R1 and R2 scaled up 10,000 times, with the trim DAC at
midscale.

| Figure, extracted | typical | slow_cold | fast_hot |
|---|---|---|---|
| wu, gain-bandwidth at 1 MHz (row, at least 10 MHz) | 11.75 MHz | 11.32 MHz | 10.27 MHz |
| 0 dB crossing of the loaded open loop | 7.79 MHz | 7.97 MHz | 6.53 MHz |
| dc gain | 53.9 dB | 58.9 dB | 40.0 dB |

The row takes wu as the plan's gm_b/Cc, the figure that the corner-frequency budget uses. With
3.4 pF on each output the second pole lies below wu, so the 0 dB crossing is lower. That pole is
judged by the loop bench's phase margins in the channel. At ff, 0.75 V, 85 C with wcs passives wu
falls to 8.7 MHz, and at ss, 0.75 V, 85 C with wcs passives to 9.5 MHz, below the plan's 10 MHz
(`signoff sim` on a copy of `signoff/ota.toml` with those corners added, run once by hand); the
channel's corner row holds at both (`doc/crossings.md`).

The channel's rows simulate this extraction with its parallel fingers merged
(`scripts/merge_fingers.py`, `make extracted`): 478 fingers become 24 devices, and a calibration
run takes 78 s instead of 210 s. At typical the merged netlist reads the same gain as Magic's
flat one (20.339 dB), a corner 0.3 % higher (244.4 against 243.8 kHz) and a differential margin
0.5 degrees lower (63.3 against 63.8).
