# Model gain low at fast_hot

## Symptom

The first model bench took A0 from an open-loop deck that biased the OTA's inputs as benches/ota_open_loop.sp does, through R1 and R2 scaled up 10,000 times. At fast_hot the model's gain at 10 kHz read 19.549 dB against the transistor channel's 19.695 dB, and its corner 308.0 kHz against 301.9 kHz (2.0 %). Typical and slow_cold agreed within 0.002 dB.

## Cause

The input wells leak at 85 C. Through 398 Mohm the leakage pulled the input common mode to 0.351 V, where the channel's divider holds it at about 0.405 V. The first stage then ran at another operating point, and A0 came out at 96 against 114 at the channel's bias.

## Fix

benches/model_ota.sp sets each input's dc level from the channel's own divider (0.4 V through 200 ohm and R1, the opposite output through R2, with R1 and R2 from the rc_network run), fed through 1 GH so that the loop stays open at every frequency swept. The input common mode is 0.405 V at fast_hot, A0 is 114, and the model's gain is within 0.002 dB of the transistors' at all three corners. The corner error at fast_hot fell to 1.0 %, so no element was added to the model.
