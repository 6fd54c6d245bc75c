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
| XM1A, XM1B, each | INP | 36.32 x 28.48 um | 1034 um2 |
| XM2A, XM2B, each | INN | 36.32 x 28.48 um | 1034 um2 |
| XME1 | SENC | 7.56 x 8.64 um | 65 um2 |
| XME2 | VOCM | 7.56 x 8.64 um | 65 um2 |

Each input therefore carries 2068 um2 of well, against the 2720 um2 (170 x 16 um) of XDW1 and XDW2,
and each error amplifier well 65 um2 against 96 um2.

## Results

`signoff run signoff/ota.toml -j 2` passes DRC, LVS (30 devices after merging, 22 nets) and
extraction, and the row below. The row's bench, `benches/ota_open_loop.sp`, loads each output with
2 pF, all of Cf and R2, and sets the channel's operating point through R1 and R2 scaled up
10,000 times, with the trim DAC at midscale.

| Figure, extracted | typical | slow_cold | fast_hot |
|---|---|---|---|
| wu, gain-bandwidth at 1 MHz (row, at least 10 MHz) | 12.04 MHz | 11.49 MHz | 11.12 MHz |
| 0 dB crossing of the loaded open loop | 9.24 MHz | 9.28 MHz | 8.02 MHz |
| dc gain | 51.3 dB | 57.6 dB | 40.7 dB |

On the schematic the same bench gives wu of 12.9, 12.3 and 11.9 MHz and a crossing of 10.5, 10.5
and 8.9 MHz. The row takes wu as the plan's gm_b/Cc, the figure that the corner-frequency budget
uses. With 3.4 pF on each output the second pole lies below wu, so the 0 dB crossing is lower.
That pole is judged by the loop bench's phase margins in the channel.

With the drawn core in the channel (`layout` key of the ota cell in `signoff/giebra.toml`),
`signoff sim signoff/giebra.toml ac --corner typical -j 2` gives 20.13 dB and 242.2 kHz, and
`signoff sim signoff/giebra.toml loop --corner typical -j 2` gives 66.4 and 53.9 degrees.
