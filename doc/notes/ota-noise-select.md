# OTA: first-stage noise too high for the channel-select mode

Cause: the channel-select noise study puts the stage's own noise at 23.9 uVrms at the source at
tt, 0.8 V, 85 C and 30.8 uVrms at ss, 0.75 V, 85 C with wcs passives. For a chain of 58 uVrms the
first stage may then keep 52.8 and 49.1 uVrms there, against 56.0 and 56.9 in revision 2. The
study's breakdown shows the first stage's hot noise is mostly the pair's and the loads' white
noise, referred through gm_b, and about 82 % of its power goes as one over the tail current
(design review, DR33). The resistors' 21 uVrms at the wcs row does not move with current.

Fix: in the channel-select mode the first stage runs on more current. CSEN switches a third
1 uA copy of VBN into the VBP diode of the bias block, so every vbp current (tail, load line,
CMFB tail and DAC units) rises by half. The DAC's unit rises with the tail, so the step stays
near 0.63 mV at the source and the trim found with CSEN low holds once CSEN rises. The switch
sits at the copy's source (last section), so VBN and the second stage never see it, and `sar_cal` passes CSEN on
only once DONE is high. The noise rows of the specification stay as they were, with CSEN low.

## Attempts

Noise from the `noise` deck with CSEN high. The extracted figures are from
`signoff sim signoff/giebra.toml noise --corner typical,slow_cold --at temp=85 --at csen=1`; the
others ran on schematic copies of the bias block and OTA, the last two with the cross-coupled
pair still at 2 um.

| Step | tt, 0.8 V, 85 C | ss, 0.75 V, 85 C, wcs | Kept |
|---|---|---|---|
| revision 2, no channel-select mode | 56.0 | 56.9 | |
| the OTA's wider loads for dc gain (note on the dc gain when hot), CSEN low | 57.2 | 58.1 | |
| vbp line up by half with CSEN high | 52.0 | 53.0 | yes |
| vbp line doubled (two switched copies) | 48.9 | 50.0 | no, the loop bench's operating point at slow_cold did not converge in 15 minutes, and the mode draws about 75 uA more |
| vbp line up by half and the CMFB shares at 12 um | 50.8 | 51.8 | no, common-mode margin 31 to 37 degrees |

The kept step meets the row at tt, 0.8 V, 85 C and misses the one at ss, 0.75 V, 85 C, so
`noise_hot_slow_select` stays in `signoff/pending`. The current is the other limit. With CSEN high
the first stage draws 177 uA at typical (140 uA with CSEN low, both from the calibration bench),
and the study's stage another 137 uA, so the mode would read about 314 uA against its 300 uA
budget unless the stage's own OTA draws less.

## The chain with the study's stage

With the kept first stage in the channel-select mode and the study's chosen stage behind it (Rauch
at 100 kohm on the quarter-area OTA, its OTA on the schematic, everything else extracted), the
study's chain deck gives what the next step starts from:

| Corner | First stage, uVrms | Stage's share, uVrms | Chain, uVrms | Chain gain, dB |
|---|---|---|---|---|
| typical | 48.3 | 19.9 | 52.2 | 19.92 |
| fast_hot | 51.3 | 18.6 | 54.5 | 19.18 |
| tt, 0.8 V, 85 C | 52.1 | 22.8 | 56.9 | 19.53 |
| ss, 0.75 V, 85 C, wcs | 53.2 | 29.3 | 60.7 | 19.66 |

These come from `signoff sim study/study.toml chain --corner typical,fast_hot,tt_85c,ss_85c_075_wcs
--at quarter=1 --at rs=100e3 --at csen=1`. The chain misses 60 uVrms by 0.7 uVrms at the hot wcs
row and 19.4 dB by 0.22 dB at fast_hot, where the first stage loses 0.41 dB to the stage's load.

The switch first sat at the copy's drain, between VBP and the copy. The calibration bench then
took 167 s at typical against 142 s with the copy and switch removed. With the switch at the
copy's source it takes 157 s against 180 s for the drain switch in the same side-by-side run, so
the switch moved there.

With the switch at the source, the `noise` deck's operating point no longer converged at tt,
0.8 V, 27 C with CSEN high: gmin and source stepping and the transient operating point failed
with the sparse solver and with KLU, the matrix singular on the rppd segments' inner nodes
(`signoff sim signoff/giebra.toml loop ac noise thd --at csen=1`, every other run of it
converged). The `ac` deck, which differs only in its solver, its sources and the rppd check, converged at the
same point. A 1 Tohm shunt at every node (`.options rshunt=1e12`), as in the `dac_step` deck, made
it converge: 48.3 uVrms at typical with CSEN high (`signoff sim signoff/giebra.toml noise
--corner typical --at csen=1`), as before the move. The same command without `--at` gave every
CSEN-low and hot row within 1e-5 of the run without the shunt. The deck keeps the shunt. The
switch's drop is 0.83 to 0.99 mV at the three corners (`bias` bench with CSEN high, VBPS printed
from a copy of its deck).

The calibration bench first read the channel-select mode from 3 to 6 us after CSEN rose, to keep
the run short. On the worst sample of row `offset_select` (fast_hot, sample 9) a copy of the deck
run to 130 us read -0.502 mV in that window, -0.543 from 6 to 9 us, -0.547 from 9 to 12 us and
-0.547 from 12 to 72 us: the first window caught the offset 0.045 mV before it had settled. The
default mode's window, 3 to 6 us after DONE, had settled there within 0.001 mV. The bench now reads
the mode from 9 to 12 us after CSEN rises and runs to 70 us.
