Design review
=============

The architecture was reviewed once by reading, before any circuit existed, and a second
reading of the plan and the specification added case R7. Each finding is kept here with the
case that breaks the plan, its severity, the fix and the run that covers it. Figures are from
``signoff sim signoff/giebra.toml BENCH --corner CORNER`` on the schematic unless a row says
otherwise.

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
     - ``loop`` bench, ``pm_cm_deg``: 56.2 typical, 58.2 slow_cold, 58.5 fast_hot (limit 45).
       Met.
   * - DR2
     - With a PMOS second stage the pair's source-drain voltage was VSG1 + VSG2 - VDDA, negative
       at fast_hot.
     - serious
     - NMOS common-source second stage, so the pair has VSG1 - VGS2 whatever VDDA is.
     - ``ac`` bench prints ``tail_vsd_v``, ``pair_vsd_v`` and ``load_vds_v``. Pair 0.22 V
       typical, 0.21 V slow_cold, 0.23 V fast_hot; tail 0.20 V at slow_cold. The crossing fast
       and hot at 0.75 V has not been run yet.
   * - DR3
     - The corner budget ignored the OTA's bandwidth through the noise gain of 11, so the corner
       fell to about 170 kHz with slow passives.
     - serious
     - Cf = 1.35 pF, an RC corner near 290 kHz, and an OTA with unity-gain frequency above
       10 MHz.
     - ``ac`` bench, ``f3db_khz``: 244 typical, 203 slow_cold, 301 fast_hot (180 to 340). The
       crossing wcs passives at 85 C has not been run yet.
   * - DR4
     - eta was taken as 0.3, twice the kit's value.
     - serious
     - One sweep of the pair device before sizing (``pair`` bench): eta is 0.20 and gm_b/ID is
       2.0 per volt at 30 uA, not the 5 per volt the plan hoped for. The pair runs at 30 uA a
       side with 1280 um2 each, and the noise was closed with longer loads and CMFB mirrors.
     - ``pair`` bench; ``noise`` bench, ``vn_in_uvrms``: 55.9 typical, 54.5 slow_cold, 59.5
       fast_hot (limit 60), met with little margin when hot. The calibration bench's code spread
       runs on ten mismatch samples a corner in CI.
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
       table's timing the ``supply_order`` bench (VDDD first, VDDA 90 us later) reads 0.40 mV,
       the project's own row ``offset_supply_order``; the ``channel`` bench brings all supplies
       up together. The misuse itself is not simulated in CI.
