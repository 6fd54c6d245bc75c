# Trim DAC layout

The trim DAC is drawn by `layout/trim_dac.py` (`make layout`), which writes
`build/gds/trim_dac.gds`. Like the OTA's script, it reads every size from `cells/trim_dac.spice`
by instance name and uses the placement and wiring of `layout/draw.py`. A new unit length from
`cells/gen_trim_dac.py` therefore redraws the array without any edit to the script.

## Floorplan

The rows, from the bottom up:

| Row | Devices |
|---|---|
| substrate tie | a ptap strip on VSS, the only thing that VSS reaches |
| switches | XSP6 to XSP0 and XSPH at the left, XSNH and XSN0 to XSN6 at the right |
| dummies | 21 dummy units |
| unit array | 7 rows of 19 places, each row between two dummy units |
| dummies | 21 dummy units |

Each of the 129 units (127 in the bits, two in the half element) is a PCell of its own, so the
extraction keeps one device, with its own mismatch draw, for each unit. Each row of units sits
in a VDDA well over its own ntap row. A dummy has its drain, gate and source on VDDA, so LVS drops
it, and it draws no current in simulation.

## Unit placement

Bit 0 takes the centre of the array and the half element's two units take the places to its left
and right, so its series pair is centred too. The other places are taken in pairs that are
point-symmetric about the centre, nearest first (with the row pitch weighed 1.6 times the column
pitch). Each pair goes to the bit that is furthest behind its share, so every bit spreads from the
middle to the edge. The four places left over are the array's corners, which hold dummies.

Every bit's centroid is then exactly the centre, which cancels a linear gradient for every code,
and the midscale step (bit 6 against bits 0 to 5 and the half element) weighs two sets that share
that centre. `tests/layout/test_trim_dac_grid.py` checks the placement (`make test-layout`).

## Wiring

The tracks of each channel and the spines keep a fixed order. The inverted data lines and HALFB
take one end beyond XP, the true data lines and HALF the other end beyond XN, and VDDA and VBP
flank the current nodes C6 to C0, CH and MH. The note "Trim DAC layout: data lines beside the
current nodes cost 0.6 LSB" gives the reason.

## Results

`signoff run signoff/trim_dac.toml` passes DRC, LVS and extraction, and its row, the smallest step
of the `dac` bench over the 128 codes without mismatch.

| Figure | Value |
|---|---|
| size | 251.4 x 136.6 um, 34,326 um2 |
| devices in the netlist | 145 (129 units, 16 switches) |
| devices in the extraction | 257 (129 units, 68 switch fingers, 60 dummies) |
| wiring capacitance (pex) | 2,088 fF, of which 431 fF VBP to VDDA |
| smallest step, typical, slow_cold, fast_hot | 0.9999, 0.9997, 0.9999 LSB |

## In the channel

The first runs below gave the cell only its layout key, so the channel's rows simulated Magic's
flat extraction, one device for each unit. The mismatch of the units survives it. The runs below are at
typical, and sample N of each uses seed N. The same seed does not give the same draw for each
unit on the schematic and on the extraction, because the extraction numbers its devices in
another order, so the samples compare as sets.

| Figure, 30 samples | schematic | extracted |
|---|---|---|
| smallest step, worst sample (`dac_monotonic_samples`) | 0.685 LSB (sample 17) | 0.628 LSB (sample 26) |
| smallest step, mean and sigma | 0.881, 0.081 LSB | 0.867, 0.106 LSB |
| midscale step, sigma | 3.59 nA | 3.97 nA |
| full scale, sigma | 31.6 nA | 31.9 nA |

The `dac_step` row reads 0.6307 mV on both (no mismatch). The `calibration` bench at typical
(nominal, 10 samples and the two injected offsets) gives offsets of -0.25 to 0.31 mV extracted
against -0.26 to 0.19 mV on the schematic, and 140.1 uA on both.

The flat extraction makes the calibration transient slower. The 13 runs took 23.0 minutes of CPU
against 14.5 on the schematic, 59 % more. `scripts/merge_fingers.py` on the extraction joins the
units of each bit into one device (257 devices become 26) whose width, and so whose mismatch area,
is the whole bit's, and joins the 60 dummies into one. The same 13 runs then took 9.7 minutes, and
30 `dac` samples read a midscale sigma of 3.75 nA, a full-scale sigma of 30.5 nA and a worst step
of 0.506 LSB (sample 27). The units of a bit always switch together, so only their sum matters,
and its spread is kept. `make extracted` now builds the merged netlist, and the cell's
`extracted` key in `signoff/giebra.toml` gives it to every channel row. In the sign-off run the
worst of the 30 samples reads 0.59 LSB.
