# OTA: dc gain too low when hot for a stage behind it

Cause: a channel-select stage hangs its input resistors on OUTP and OUTN, and the chain's gain at
ff, 0.75 V, 85 C then falls below 19.4 dB unless the OTA's open-loop gain there rises by about a
quarter (design review, DR32). Revision 2 gave 114 at fast_hot and 107 at ff, 0.75 V, 85 C.
The operating points of the open-loop deck show where it goes. At fast_hot the first stage gains
only 4.6 against 34 at slow_cold, because the vbl loads (XM3, XM4) sit at 0.21 V of drain there,
the second stage's gate voltage. At 1 uA a unit on 4/16 um they are in moderate inversion and barely
saturated, so their gds doubles from 5.0 uS at typical to 10.7 uS. The pair's gds rises the same
way, and the cross-coupled pair's 11.5 uS of cancellation stays put.

Fix: the vbl loads and the two diodes of their line go to three times the width at the same
length (20 units of 12/16 um, one unit less than before to keep the common-mode balance), and the
CMFB sense resistors go from 600 kohm to 1.2 Mohm. The loads then stay saturated at 0.2 V of drain,
and the first stage's gain at slow_cold falls from 34 to 19, which moves it further from latching.
The loads' higher gm/ID costs about 1.4 uVrms at the hot rows with CSEN low.

## Attempts

Open-loop dc gain from the `ota_open_loop` deck with the gain of the first stage alone added, on
schematic copies of the cell (the drawn cell's extraction gives the same dc figures). Each step
starts from revision 2 and names what it changes.

| Step | A0 fast_hot | A0 ff, 0.75 V, 85 C | A0 slow_cold | First stage, slow_cold | Kept |
|---|---|---|---|---|---|
| revision 2 | 114 | 107 | 889 | 34 | |
| second-stage loads XM7, XM8 at L = 2 um | 123 | 114 | 1146 | | no, its PMOS array breaks LU.a when drawn at that length |
| sense resistors 1.2 Mohm | 124 | 116 | 944 | | yes |
| both, and the vbl loads and CMFB shares at twice their length | 146 | 134 | 3390 | | no, the first stage is near latching at slow_cold |
| both of the first two, and the cross-coupled pair at 6 or 12 um length, same W/L | 164, 228 | | | latched | no, it over-cancels at typical and slow_cold |
| vbl loads at twice the width | 160 | 145 | 579 | 22 | |
| both of the first two, and the vbl loads at three times the width, 21 units | 174 | 154 | 628 | 21 | no, output common mode 0.52 V at typical |
| the same with 19 units | 125 | 113 | 560 | 19 | no, output common mode 0.34 V |
| 20 units of 12/16 um and 1.2 Mohm sense | 155.6 | 141.7 | 511 | 19 | yes |

The kept step is the `ota_dc_gain_hot` row (at least 134, a quarter above revision 2 at
ff, 0.75 V, 85 C), run as `signoff sim signoff/giebra.toml ota_open_loop --corner fast_hot
--at vdd=0.9,0.75` on the drawn OTA. The output common mode is 0.411 V at typical and 0.378 V at
ff, 0.75 V, 85 C. In the channel-select mode (CSEN high, every vbp current up by half) the loads
carry more current against the same cancellation, and A0 reads 130.6 and 121.9.

The common-mode balance is steep: one unit of the 20 moves the output common mode by about 90 mV,
because the CMFB share can only take up a few per cent of the load current.

Longer CMFB shares (XM3C, XM4C and their diodes at 12 um) lowered the hot noise by about 1.2 uVrms
and raised A0 a little more, but the common-mode margin fell to 31 to 37 degrees against 45, so
they stay at 6 um.
