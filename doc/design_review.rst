Design review
=============

The architecture was reviewed once by reading, before any circuit existed, and a second
reading of the plan and the specification added case R7. Runs of the first cut outside CI, at
the crossings of the specification's ranges and with offsets injected at the input, then led to
revision 2 and its review, DR8 to DR13. The review of the model, the logic's benches and its
flow added DR14 to DR19, and runs of revision 2 outside CI (13 crossings, 150 calibration samples
on a seed that CI does not use) added DR20 to DR22, and a reading of the benches added DR28. The
review of the plan for the channel-select stage added DR29 to DR33, which the first stage's
preparation and the noise study cover, and the stage's build covers DR23 to DR27, DR34 and
DR35. A reading of the datasheet added DR36. R8 came up while the model's noise record
was set against the transistors' .noise. Each finding is kept here with the case that breaks the
plan, its severity, the fix and the run that covers it. Figures are from
``signoff run signoff/giebra.toml`` with the drawn OTA core extracted and every other block on
its schematic, unless a row says otherwise. Crossing figures are from ``make crossings``
(``doc/crossings.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 25 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and where it stands
   * - DR1
     - The 5T error amplifier's high-impedance output drove the load gates, so the common-mode
       loop had two integrators and about 0 to 15 degrees of margin.
     - serious
     - The error amplifier's output is its diode, mirrored into a third of each first-stage
       load. The second-stage loads got a bias line of their own (``vbo``), because the output
       swing coupled through their gate-drain capacitance into ``vbp`` and moved the tail, which
       cost about 35 degrees (see the note on the common-mode loop).
     - ``loop`` bench, ``pm_cm_deg``: 54.7 typical, 57.4 slow_cold, 58.7 fast_hot (limit 45).
       Met.
   * - DR2
     - With a PMOS second stage the pair's source-drain voltage was VSG1 + VSG2 - VDDA, negative
       at fast_hot.
     - serious
     - NMOS common-source second stage, so the pair has VSG1 - VGS2 whatever VDDA is.
     - ``ac`` bench prints ``tail_vsd_v``, ``pair_vsd_v`` and ``load_vds_v``. In revision 2 the
       pair has 0.19 V at typical and slow_cold and 0.20 V at fast_hot, the tail 0.24 V at
       slow_cold. The crossings are in ``doc/crossings.md``.
   * - DR3
     - The corner budget ignored the OTA's bandwidth through the noise gain of 11, so the corner
       fell to about 170 kHz with slow passives.
     - serious
     - Cf = 1.35 pF, an RC corner near 290 kHz, and an OTA with unity-gain frequency above
       10 MHz.
     - ``ac`` bench, ``f3db_khz``: 244 typical, 204 slow_cold, 302 fast_hot (180 to 340), and
       the crossings in ``doc/crossings.md``. The OTA's own wu (``signoff/ota.toml``, row
       ``ota_unity_gain``) is 11.8, 11.3 and 10.3 MHz at the three corners, and 8.7 MHz at ff,
       0.75 V, 85 C with wcs passives, below the plan's 10 MHz; the corner row holds there.
   * - DR4
     - eta was taken as 0.3, twice the kit's value.
     - serious
     - One sweep of the pair device before sizing (``pair`` bench): eta is 0.20 and gm_b/ID is
       2.0 per volt at 30 uA, not the 5 per volt the plan hoped for. The pair runs at 30 uA a
       side with 1280 um2 each, and the noise was closed with longer loads and CMFB mirrors.
     - ``pair`` bench; the noise when hot that this left is DR8 and DR10.
   * - DR5
     - A NAND latch after a PMOS-input StrongARM read both outputs low as set and reset, so the
       value after reset was a race.
     - moderate
     - NOR SR latch, which holds on 0 and 0; the logic reads the comparator on the clock edge at
       which the strobe falls, while the latch holds.
     - ``comparator`` bench: reset, then +5, -5, +1 and -1 mV, read after the strobe falls,
       correct at all three corners.
   * - DR6
     - The channel's tone gain is the same whether the search ran or not.
     - moderate
     - The tone is switched on 10 us after DONE rises and measured from DONE's own rise, so no
       DONE gives no figure. The offset after DONE is printed first.
     - ``channel`` bench, ``tone_gain_db``; ``calibration`` bench on ten mismatch samples a
       corner.
   * - R7
     - RST_N may be released by a VDDD power-on reset before VDDA is up. The search then runs
       on dead outputs, ends at a code near 0 or 127 and raises DONE, and once VDDA arrives the
       channel carries tens of millivolts of offset.
     - serious
     - The port table now requires RST_N to stay low until VDDA, VDDD, IBIAS and the input
       common mode are valid, and for 10 us after. Both supply orders are simulated with that
       timing.
     - The case holds: a copy of the ``supply_order`` bench with RST_N released at 10 us and
       VDDA arriving at 100 us, run once by hand at typical, ended the search at DONE (45.5 us)
       with bits 6 and 0 set, and read -50.4 mV of offset once VDDA was up. With the port
       table's timing the ``supply_order`` bench (VDDD first, VDDA 90 us later) read 0.40 mV on the
       first cut and reads 0.16 mV on revision 2,
       the project's own row ``offset_supply_order``; the ``channel`` bench brings all supplies
       up together. The misuse itself is not simulated in CI.
   * - DR8
     - Noise above 60 uVrms when hot: 60.2 at tt, 0.8 V, 85 C and 61.2 at ss, 0.75 V, 85 C with
       wcs passives. The locked fast_hot corner read 59.5 only because its resistors are bcs.
     - serious
     - The redesign of DR10, and two rows of our own for the crossings that a locked corner
       reaches by temperature.
     - Rows ``noise_hot_typical`` 55.9 and ``noise_hot_slow`` 56.8 uVrms; ``noise`` 51.5
       typical, 50.0 slow_cold, 55.3 fast_hot, with the sweep ending at 250 kHz itself (note on
       the noise band edge). Met. The aim of 54 was met (53.1 and 53.9) only on the old sweep,
       which stopped at 224 kHz; the first cut's figures above came from that sweep too.
   * - DR9
     - Moving current between the stages cuts the cross-coupled pair's cancellation, so the
       gain fails at fast_hot, or the first stage latches at slow_cold.
     - serious
     - XM9 and XM10 re-sized in the same step as every change of the stage currents, and a
       step kept only with a dc loop gain of at least 9.2 at fast_hot and 8.7 at ff, 0.75 V,
       85 C (note on noise when hot).
     - Revision 2 reads 9.9 and 9.3, and 76 at slow_cold (``loop`` bench,
       ``dc_loop_gain_dm``). Row ``gain_slow_samples``: 20.42 to 20.45 dB on ten mismatch
       samples at slow_cold. Met.
   * - DR10
     - Current and load gm/ID alone cannot reach the noise target, for lack of supply current
       and of the loads' drain room.
     - serious
     - A per-device breakdown at ss, 0.75 V, 85 C (``noise_breakdown`` bench) showed white
       noise of the pair and its loads. The input halves went from 80/8 to 140/8 um for
       gm_b/ID, the second stage to L = 4 um, and the CMFB was rebalanced, which lifts the
       output common mode and with it the second stage's gain. Halving R1 and R2 was tried and
       dropped, since it cost 18 degrees of margin for 2.5 uVrms.
     - Note on noise when hot, with its thirteen recorded steps. 56.8 uVrms at ss, 0.75 V,
       85 C over the whole band (53.9 on the sweep that stopped at 224 kHz) and 140.1 uA at
       typical (limit 150). Met.
   * - DR11
     - The search's residual lay between zero and one step, all thirty CI samples +0.04 to
       +0.96 mV, and a step was 0.8 mV.
     - moderate
     - A half-weight DAC element, two units in series, on XN during the search and on XP from
       DONE on. The unit re-tuned to 0.63 mV a step on the revision 2 OTA.
     - Row ``offset``: -0.27 to 0.19 mV typical, -0.25 to 0.32 slow_cold, -0.24 to 0.25
       fast_hot. Row ``offset_injected`` (±30 mV): within 0.31 mV at every corner. Row
       ``dac_step``: 0.631 mV. Met.
   * - DR12
     - The pair bench swept a 112/5.6 um device while the OTA used 160/8 um.
     - moderate
     - The bench sweeps XM1A, the OTA's own half device, at its own 15 uA, hung from VDDA.
     - ``pair`` bench: eta 0.20 and gm_b/ID 2.38 per volt at typical (note on the pair sweep).
   * - DR13
     - The thd bench drove one input amplitude at every corner, so its output ran from 383 to
       419 mVppd.
     - minor
     - The bench runs an AC analysis at 20 kHz first and sets its input from that gain.
     - Row ``thd_swing``: 399.7 to 399.9 mVppd. Met.
   * - DR14
     - A one-pole model of the OTA in the network left out the summing node's capacitance
       (2.5 pF of bulk per input half and 0.17 pF of well, about 5.3 pF a side, four times Cf)
       and read the corner 6.5 to 10 % low.
     - serious
     - The model carries Cin and a second OTA pole. The ``model`` bench takes Cin from the AC
       current into the inputs of the open-loop OTA with the channel's loads and the input
       wells' diodes. The model's corner is read in Icarus by correlation over whole cycles,
       with a known answer on an RC alone within 0.5 % (``make test-model``).
     - Row ``model_corner``: 0.59 % at typical, 0.48 % at slow_cold and 1.03 % at fast_hot
       (limit 5 %). Met. No element beyond Cin and the second pole was needed (note on the
       model's open-loop bias).
   * - DR15
     - A model comparator that decides on the strobe's fall hands ``sar_cal`` the previous
       step's decision, since the flop that reads it runs first on that edge.
     - serious
     - The model decides on the strobe's rising edge and holds through the fall, as the
       StrongARM and its NOR latch do.
     - Row ``logic_bench`` (169 checks, 0 failures). The planted fault
       ``strobe_cycle_early.patch`` fails it with 85 failures.
   * - DR16
     - Beyond the trim range the residual check of half a step plus the comparator's share
       fails on correct logic, and a decision near a threshold follows settling as well as
       noise.
     - moderate
     - Beyond the range the bench expects code 0 or 127 and the offset less the end code's
       trim. The window is 5 sigma of the decision noise (the comparator's 0.3 mV and the
       channel's output noise over the model's whole band, 0.93 mV in all) plus the settling
       left 3.5 us after a 32-code trial (0.09 mV at the source), 0.56 mV at the source.
     - ``logic`` bench: 12 cases, from zero to ±90 mV, two within a twentieth of a step of a
       threshold, and a reset in a strobe. Met.
   * - DR17
     - ngspice and vvp exit 0 after a failed measure or ``$error``, so a command bench could
       pass on a lost figure or a default parameter.
     - moderate
     - Every command bench reads every figure it expects and exits 1 when one is missing,
       unparsed or not finite, or when a log holds an error line. The model has no default
       parameter and stops on a missing, repeated or unknown name.
     - ``make test-model`` (garbled ngspice log, missing parameter, non-numeric value) and the
       logic and flow readers' own tests.
   * - DR18
     - A model trim of (code - 64) steps restates its own formula and misses the DAC's real
       steps, the smallest of which is 0.68 LSB on 30 samples.
     - moderate
     - The model reads the ``dac`` run's current at all 128 codes and the ``dac_step`` run's
       step and half share at each corner. The records run the model on ten mismatch samples of
       the ``dac`` deck a corner.
     - ``make model-trim`` (doc/records/model-trim.md): worst DNL 0.29 step and worst INL 0.21
       step over the thirty samples.
   * - DR19
     - OTA noise alone reads the channel's noise 7 % low at fast_hot, where R1, R2 and the
       source give 19.7 of its 52.6 uVrms.
     - moderate
     - The model adds 4kTR of R1, R2 and the source at the corner's temperature, with the OTA's
       white and flicker densities (fitted to its .noise) at its input node and Cin in the
       network.
     - Row ``model_noise``: the model's integrated noise within 4.0, 3.8 and 4.2 % of the
       ``noise`` bench's (limit 10 %). Met.
   * - DR20
     - Calibration sample 130036 at slow_cold stopped with "timestep too small" at 1.18 us,
       while the NOR latch, starting symmetric, resolved on mismatch as VDDD rose.
     - serious
     - RST_N now clears the latch (QB pulled high while RST_N is low), so it powers up in a
       known state (note on the comparator latch at power-up).
     - ``signoff sim signoff/giebra.toml calibration --corner slow_cold --samples 50 --seed 13``
       ran all 50 samples: -0.41 to +0.45 mV. Row ``comparator_clear`` checks the clear. Met.
   * - DR21
     - The calibration bench referred offsets to the source by dividing by 10, up to 4 % off
       over the gain's range.
     - minor
     - A 4 mV step of the injected source after the settle window gives the run's own gain;
       the channel bench uses its tone's gain (note on the offsets' gain).
     - ``calibration`` bench, ``step_gain_db``; rows ``offset`` and ``offset_injected``.
   * - DR22
     - The trim range is narrower at slow_cold, where ±37 mV was not fully trimmed, and the
       datasheet gave one range.
     - minor
     - The datasheet gives the range and the mid-code step at each corner from the model's
       128-code transfer, which is the ``dac`` run's.
     - ``make model-trim``: -38.3 to +38.6 mV at typical, -35.3 to +35.6 mV at slow_cold and
       -42.7 to +43.0 mV at fast_hot, mid-code steps 0.606, 0.558 and 0.675 mV.
   * - R8
     - The ``noise`` deck swept ``dec 20 1 250k``, whose last point is 224 kHz, so row 5 and
       the noise rows of our own integrated 1 Hz to 224 kHz and read about 5 % low. Found when
       the model's noise record was set against the deck's density.
     - moderate
     - The sweep starts at 250 kHz over 10^5.4, so its last point is 250 kHz (note on the noise
       band edge).
     - Row ``noise``: 51.5, 50.0 and 55.3 uVrms; ``noise_hot_typical`` 55.9 and
       ``noise_hot_slow`` 56.8 (limit 60). Met.
   * - DR23
     - A unity-gain Rauch stage on the ``ota`` cell at 430 kohm adds 32 to 44 uVrms at the source,
       because the network's noise gain rises near f0 against the OTA's 5.7 pF of input
       capacitance, so the chain reads 61 to 72 uVrms.
     - serious
     - The noise study chose the structure before sizing (DR29): a Rauch stage with Q = 1 on a
       quarter-area copy of the OTA, built as chosen at 100 kohm. A network at 68.2 kohm with f0
       5 % up met 60 uVrms at ss, 0.75 V, 85 C, wcs (59.6), but parked it pulled the first
       stage's corner 9 % down at fast_hot (note on the chain's noise with CSEN high).
     - Rows ``chain_noise``, ``chain_noise_hot_typical`` and ``chain_noise_hot_slow`` (limit 60):
       52.5 to 54.7 uVrms at the three corners and 57.2 at tt, 0.8 V, 85 C, met; 61.1 at ss, 0.75 V, 85 C, wcs, open in ``signoff/pending`` with its attempts.
   * - DR24
     - Waking a stage on the shared lines steps VBP by 61 mV and VBN by 51 mV, rails the first
       stage for about 4 us and flips a decision taken in that time.
     - serious
     - ``bias_cs`` copies VBN with 1 uA that is always on, and its CSEN switches and the DAC's
       standing-current copy sit on the stage's side. ``sar_cal`` powers the stage with CSEN_ON,
       so it waits for DONE.
     - Rows ``offset_outs`` (9 to 12 us after CSEN rises, 10 samples a corner) -0.56 to +1.03 mV,
       ``select_code_held`` (the code 12 us after CSEN rises) 0 on all 30 samples, and ``offset_select``
       (the first stage 9 to 12 us after CSEN rises) -0.52 to +0.48 mV. With CSEN rising before the
       bit-6 or the bit-0 strobe the stage stays parked until DONE, and the code is the same at
       both times (one calibration run at typical outside CI, note on CSEN rising during the
       search; row ``offset_csen_in_search`` keeps the bit-0 case, DR34).
   * - DR25
     - Without the DAC's standing current the stage OTA's outputs sit 140 to 190 mV above VDDA/2,
       and THD at OUTS falls to -47 dB at slow_cold.
     - moderate
     - ``bias_cs`` feeds the stage OTA's XP and XN with 64 PMOS units of the DAC's unit length
       a side. ``ota_cs`` has a common-mode loop of its own (note on ``ota_cs``).
     - Rows ``outs_common_mode`` (10 samples a corner, limit ±50 mV) -22.7 to +7.8 mV and ``thd_select``
       -78.9 to -69.0 dB at the three corners. THD at OUTS on ten samples at slow_cold and at the
       0.75 V hot crossings was not run.
   * - DR26
     - With the stage on, the VDDA current is about 274 uA against row 6's 150 uA.
     - moderate
     - Row 6 is taken with CSEN low and the stage present and parked, as every row of the
       specification. The mode has a row of its own at 300 uA, and the stage takes its share
       from its own second stage (22 uA a side).
     - Row ``supply_current`` 141.3 uA with the stage parked (1.0 uA at typical with CSEN low,
       from an operating point of the ac bench's circuit), row ``idd_select`` 298.8 uA.
   * - DR27
     - The plan's unit counts did not divide its ratios (R3s = R/3 of twenty legs, C1s/2 to C2s
       of 3.8 to 0.9 pF).
     - minor
     - ``cs_network`` takes one rppd segment of 5.556 kohm for all three resistors (18, 18 and
       19 units, a stage gain of 1.056) and one cap_cmim unit of 1.06 pF for both capacitors
       (9 units of C1s across the A nodes, 2 of C2s a side), written by
       ``cells/gen_cs_network.py``.
     - The planted fault ``c1_at_c2_size`` (C1s at one unit) fails ``chain_rejection`` and
       ``chain_corner``.
   * - DR28
     - The OTA's open-loop deck set its inputs' common mode through 398 Mohm and 4.2 Gohm. At
       85 C the bulk-source junctions and wells leak enough to pull it to 0.358 V at fast_hot,
       against about 0.40 V in the channel, so ``ota_unity_gain`` and the hot crossings were
       read off the channel's operating point.
     - moderate
     - The deck biases each input from a copy of the channel's own divider (200 ohm, R1 and R2
       of the ``rc_network`` cell), whose summing nodes reach the inputs through 1 GH, with the
       input wells' diodes present. The inputs now sit at 0.399 to 0.405 V.
     - ``signoff run signoff/ota.toml`` on the final drawn core: 11.76, 11.33 and 10.39 MHz at
       the three corners (limit 10, met). At the hot crossings
       (``signoff sim crossings/ota.toml ota_open_loop``): 9.48, 9.38, 9.02 and 8.76 MHz at ss
       0.75 V wcs, ff 0.75 V, ff 0.9 V wcs and ff 0.75 V wcs, and 10.20 MHz at tt 85 C, against
       9.49, 9.31, 9.00 and 8.73 MHz before. The operating point was not the cause of the
       shortfall, so the project row ``ota_wu_crossings`` stays open.
   * - DR29
     - Referring the channel-select stage's noise through 1 + Cin/C2s reads only the asymptote
       above 1 MHz. In band a Rauch network sets its OTA's noise gain near Q(1 + R2s/R1s +
       R2s/R3s), so a quiet stage still adds about 19 to 28 uVrms at the source and the chain
       reaches 62 to 64 uVrms at the hot rows with revision 2's first stage.
     - serious
     - A noise study takes each candidate's noise from its whole network and chooses a Rauch
       stage at 100 kohm with Q = 1 on a quarter-area copy of the OTA (note on the channel-select
       noise study). For a 58 uVrms chain it leaves the first stage 52.8 uVrms at tt, 0.8 V, 85 C
       and 49.1 at ss, 0.75 V, 85 C, wcs. CSEN raises every vbp current by half in that mode
       (note on the first stage's noise in the channel-select mode).
     - ``make study``: drain-driven noise gain 4.43 and 4.58 at 200 and 250 kHz at typical, the
       stage's share 23.2 and 29.9 uVrms at the two hot rows. Rows ``noise_hot_typical_select``
       52.1 uVrms (limit 52.8, met) and ``noise_hot_slow_select`` 53.2 uVrms (limit 49.1, open
       in ``signoff/pending`` with three attempts).
   * - DR30
     - A smaller input pair raises the stage's feedback factor above f0, so with the ``ota`` cell's
       Cc the crossover passes the second pole and the margin falls to about 42 to 55 degrees.
     - serious
     - The quarter-area OTA gets Cc of 1.2 pF.
     - ``make study``, run ``loop``: 64.6, 66.5 and 65.4 degrees at typical, slow_cold and
       fast_hot at 100 kohm, against 48.1, 47.5 and 55.5 for the ``ota`` cell in the same
       network. The stage's own loop rows come with the stage.
   * - DR31
     - The ``ota`` cell's outputs sit 9 to 54 mV above VDDA/2 and spread with about 37 mV of
       sigma, so an OUTS row of 50 mV fails at slow_cold.
     - serious
     - The planned common-mode sizing (error amplifier and CMFB shares at 14 times the area)
       takes the stage's common-mode margin to 9 and 10 degrees, because the CMFB line's
       capacitance grows against the same diode. ``ota_cs`` instead hangs half of each load on
       a CMFB share of 3.67 times the diode and widens the error amplifier four times. Most of
       the spread came from the vbl line's two PMOS copies, not the error amplifier (note on
       ``ota_cs``).
     - ``make study``, runs ``loop`` and ``loop_cm``: OUTS at 0.438, 0.428 and 0.458 V with the
       ``ota`` cell's sizing. Row ``outs_common_mode`` -22.7 to +7.8 mV; rows ``pm_dm_select``
       66.0 to 67.9 degrees and ``pm_cm_select`` 52.5 to 58.4 degrees.
   * - DR32
     - A stage's input resistors on OUTP and OUTN cost the first stage 0.11 dB at fast_hot at
       430 kohm (0.49 dB at the chosen 100 kohm), so the chain's gain falls below 19.4 dB when hot.
     - moderate
     - The study sets the OTA's dc gain with CSEN high at 200 at fast_hot and 194 at ff, 0.75 V,
       85 C. The vbl loads go to three times the width so that they stay saturated at 0.2 V of
       drain, the CMFB sense resistors to 1.2 Mohm and the cross-coupled pair to 2.2 um (note on
       the OTA's dc gain when hot). The first stage's gain at slow_cold stays below revision 2's.
     - A0 with CSEN low 175.8 at fast_hot and 160.0 at ff, 0.75 V, 85 C (114 and 107 before),
       822 at slow_cold (889 before), from ``signoff sim signoff/giebra.toml ota_open_loop --at
       csen=0,1`` with every leaf extracted. Rows ``ota_dc_gain_select`` 141.7 and
       ``ota_dc_gain_select_low_supply`` 132.5 with CSEN high, open in ``signoff/pending`` with
       three attempts. Row ``gain`` 19.95 to 20.39 dB, ``gain_slow_samples`` 20.36 to 20.40 dB
       (``.ci/run``, every leaf extracted).
   * - DR33
     - A stage's always-on bias copy and standing current take row 6 to 142 to 145 uA, and the
       margin cannot come from the tail, whose current sets about 82 % of the hot noise power.
     - moderate
     - No current comes out of the tail. The extra current of the channel-select mode flows only
       with CSEN high, through a switch at the bias block's third copy, and ``sar_cal`` holds it
       off until DONE. The stage's parked current is counted when the stage is built.
     - Row ``supply_current`` 140.2 uA with CSEN low and the mode's switch present (limit 150);
       176.8 uA with CSEN high (calibration bench, ``idd_select_ua``). Row ``offset_select``:
       -0.55 to +0.45 mV on 10 samples at each corner 9 to 12 us after CSEN rises (limit ±2.0), both from
       ``.ci/run`` with every leaf extracted. A 30 mV offset trimmed with CSEN low reads 2.6 to
       3.8 mV once CSEN rises (the calibration bench's injected runs, reported only).
   * - DR34
     - With the first stage's boost following CSEN during the search, a CSEN edge in mid-search
       changes each code's correction by 9 to 13 % under upper bits already decided, which
       leaves 1.9 to 4.2 mV at the source with ±30 mV injected.
     - serious
     - ``sar_cal`` reads CSEN at the first clock edge after the release and holds the boost at
       that level until DONE, then lets it follow CSEN. The boost is a flop that resets low.
     - ``make logic-bench`` and the ``logic`` bench (cases that toggle CSEN in the settle window
       and in the search, 368 checks, 0 failures), the ``reset`` bench watching 12 outputs, the flow. The search
       now finds the same code whichever strobe CSEN precedes, but a code found with the boost
       off is served boosted, so row ``offset_csen_in_search`` reads -3.12 and +3.60 mV against ±2 mV,
       as CSEN rising after DONE does. It is open in ``signoff/pending``; a search that restarts
       when CSEN changes before DONE read +0.28 to +0.31 mV in one trial (note on CSEN rising
       during the search).
   * - DR35
     - The chain's gain spreads by about 1 dB over the corners, because the first stage loses
       up to 0.5 dB under the stage's load when hot, so it falls below 19.4 dB at fast_hot.
     - moderate
     - The stage's own gain first: R3s one unit above R1s, 19 against 18 units (1.056), where
       the review's arithmetic asked for about 1.045 (23 against 22); the longer unit keeps the
       network at 110 segments. XM5 of the first OTA and its pair are unchanged, and R stays at
       100 kohm.
     - Rows ``chain_gain`` 19.72 to 20.53 dB and ``chain_gain_low_supply`` 19.62 dB (19.4 to
       20.6 dB). Row 7 (``pm_dm``, ``pm_cm``) is unchanged, since the first OTA was not touched.
   * - DR36
     - The datasheet gave ten mismatch samples' output common mode as the level's spread.
     - minor
     - The datasheet says the range is one draw and does not bound the level.
     - No row binds the level, and none was run.
