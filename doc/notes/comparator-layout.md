# Comparator layout

The comparator is drawn by `layout/comparator.py` (`make layout`), which writes
`build/gds/comparator.gds`. Like the OTA's script, it reads every size from
`cells/comparator.spice` and places the kit's PCells one at a time, so a resize of the schematic
redraws the cell.

The StrongARM turns a few hundred microvolts into a decision by integrating the pair's current
on `mid_p`, `mid_n`, `decide_p` and `decide_n`. Once drawn, each of these nodes carries 32 to
38 fF of wiring, and a difference of 0.4 fF between partners moves the threshold by about 1 mV.
The layout is therefore built as two mirror images rather than as one row of devices per type.

## Floorplan

The script draws the half of the INP side, and the mirror image of that half is placed on the
right. Every device of the right half is the twin of one on the left, the same size with each
net of the INP side swapped for its partner (`mid_p` for `mid_n`, `set` for `reset`, `QB` for
`Q`). The script finds each twin in the netlist and stops when a device has none or more than one.

| Row, left half | Devices, from the outside in | Mirror image |
|---|---|---|
| NMOS on a ptap row | XMbnb, XMbna, XMb2pn, XMb1pn, XMrmp, XMrop, XMlnp | XMqnb, XMqna, XMb2nn, XMb1nn, XMrmn, XMron, XMlnn |
| PMOS in a VDDD well | XMbpb, XMbpa, XMb2pp, XMb1pp, XMlpp | XMqpb, XMqpa, XMb2np, XMb1np, XMlpn |
| input pair in a VDDD well | dummy, XMinp, XMinn, XMinn, XMinp, dummy | dummy, XMinn, XMinp, XMinp, XMinn, dummy |
| centre, below the halves | XMsin | XMsip, XMtail, XMclr |

The input pair is drawn finger by finger (4 um by 1 um each). Across both wells it reads
A B B A B A A B, so XMinp and XMinn share one centroid, and each end of each well has a shorted
dummy. The strobe inverter, the tail and the latch clear have no twin and sit in a row of their
own below the halves.

## Wiring

Each half is wired as the OTA is: a Metal4 track for each net above every row, and a Metal3
spine for each net at the inner edge. The spines of both halves form a column on the axis.
Metal4 straps below the halves join each net's spines to its partner half and to the centre
row. Three rules keep the two sides of every pair equal:

- The two nets of a pair take neighbouring straps, and both spines of the pair run down to the
  lower of the two, so both carry the same Metal3.
- Each strap reaches as far as its partner's mirror image.
- The straps of `INP`, `mid_p` and `decide_p` and their partners lie between VSS, VDDD and RST_N,
  which hold still while the latch decides. STROBE, `strobe_n` and the tail move as it starts,
  and Q and QB once it has decided, so those lie apart at the bottom.

The note "Comparator layout: wiring asymmetry gave an offset of several millivolts" tells how
these rules came about.

## Results

`signoff run signoff/comparator.toml` passes DRC, LVS and extraction, and its row, the decision
bench's wrong decisions at +5, -5, +1 and -1 mV (0 at each corner). The cell is 77.3 by 61.0 um
(4714 um2), and holds the 30 devices of the schematic. Magic extracts 43 transistors, because
it gives every finger its own device, and 4 of them are the shorted dummies. The extraction
carries 333 fF of wiring capacitance.

| Figure | Netlist | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| Offset without mismatch | drawn | -0.05 mV | 0.00 mV | -0.03 mV |
| | schematic | 0.01 mV | 0.00 mV | 0.00 mV |
| Strobe to Q | drawn | 11.0 ns | 16.6 ns | 8.9 ns |
| | schematic | 4.6 ns | 6.4 ns | 4.0 ns |
| VDDD charge per decision | drawn | 623 fC | 502 fC | 878 fC |
| | schematic | 298 fC | 214 fC | 479 fC |

The offset comes from the offset bench (`signoff sim signoff/comparator.toml comparator_offset`).
With the NOR latch started with Q high the drawn cell reads +0.04 mV at typical, against -0.05 mV
with Q low, so about 0.1 mV of hysteresis is left from the wiring of Q and QB.

On 30 mismatch samples at typical (`signoff sim signoff/giebra.toml comparator_offset --corner
typical --samples 30`, seeds 1 to 30) the drawn cell has an offset sigma of 1.01 mV and a mean of
0.22 mV. The same run with `--schematic` gives 1.31 mV and 0.24 mV. The samples do not pair up
one by one, because the extraction has 43 devices where the schematic has 30, so each seed draws
for other devices.

## Mismatch in the extraction

Magic writes each finger as a device of its own, with its own width and no `m`, so no two
fingers share a mismatch draw. The kit scales the threshold and mobility spread of each device
with the square root of its own area, so four fingers of 4 um by 1 um spread as one device of
16 um by 1 um. Its width and length spreads (4 and 2 nm) are drawn once per device whatever its
size, which makes the split pair spread slightly more in width and less in length than the
schematic's single device.
